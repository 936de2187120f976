Pipit DAC unit currents: eight copies of the DAC at DC, each single-bit code of both signs
.option method=gear reltol=1e-4
* 1 TOhm from every node to ground lets each operating point converge at slow_cold, where gmin and
* source stepping failed and a transient operating point took 45 s; the currents agree to 7 digits
.option rshunt=1e12

* SUPPLIES
Vlogic vlogic 0 {vlogic}
Vcas vcas_source 0 1.05
Rcas vcas_source vcas 1k
* the quads' emitter nodes sit near 0.95 V in the vector modulator bench
Vemitter emitter 0 0.95

* CODE LINES
* one set of bit lines drives every copy, so each operating point reads all copies at one code
Vs s_source 0 0
Rs s_source s 100
Vm4 m4_source 0 0
Rm4 m4_source m4 100
Vm3 m3_source 0 0
Rm3 m3_source m3 100
Vm2 m2_source 0 0
Rm2 m2_source m2 100
Vm1 m1_source 0 0
Rm1 m1_source m1 100
Vm0 m0_source 0 0
Rm0 m0_source m0 100

* DUT
* one set of bit drivers steers every copy, whose switch gates sit at the rails
xlogic m4 m3 m2 m1 m0 s ga1_4 ga2_4 gb1_4 gb2_4 ga1_3 ga2_3 gb1_3 gb2_3 ga1_2 ga2_2
+ gb1_2 gb2_2 ga1_1 ga2_1 gb1_1 gb2_1 ga1_0 ga2_0 gb1_0 gb2_0 vlogic 0 dac_logic

* each copy has its own reference source and its own 0 V probes on the emitter nodes
Iref0 0 iref0 100u
Rref0 iref0 0 1meg
xdac0 ga1_4 ga2_4 gb1_4 gb2_4 ga1_3 ga2_3 gb1_3 gb2_3 ga1_2 ga2_2
+ gb1_2 gb2_2 ga1_1 ga2_1 gb1_1 gb2_1 ga1_0 ga2_0 gb1_0 gb2_0 e1_0 e2_0 iref0 vcas vlogic 0 dac
Ve1_0 emitter e1_0 0
Ve2_0 emitter e2_0 0
Iref1 0 iref1 100u
Rref1 iref1 0 1meg
xdac1 ga1_4 ga2_4 gb1_4 gb2_4 ga1_3 ga2_3 gb1_3 gb2_3 ga1_2 ga2_2
+ gb1_2 gb2_2 ga1_1 ga2_1 gb1_1 gb2_1 ga1_0 ga2_0 gb1_0 gb2_0 e1_1 e2_1 iref1 vcas vlogic 0 dac
Ve1_1 emitter e1_1 0
Ve2_1 emitter e2_1 0
Iref2 0 iref2 100u
Rref2 iref2 0 1meg
xdac2 ga1_4 ga2_4 gb1_4 gb2_4 ga1_3 ga2_3 gb1_3 gb2_3 ga1_2 ga2_2
+ gb1_2 gb2_2 ga1_1 ga2_1 gb1_1 gb2_1 ga1_0 ga2_0 gb1_0 gb2_0 e1_2 e2_2 iref2 vcas vlogic 0 dac
Ve1_2 emitter e1_2 0
Ve2_2 emitter e2_2 0
Iref3 0 iref3 100u
Rref3 iref3 0 1meg
xdac3 ga1_4 ga2_4 gb1_4 gb2_4 ga1_3 ga2_3 gb1_3 gb2_3 ga1_2 ga2_2
+ gb1_2 gb2_2 ga1_1 ga2_1 gb1_1 gb2_1 ga1_0 ga2_0 gb1_0 gb2_0 e1_3 e2_3 iref3 vcas vlogic 0 dac
Ve1_3 emitter e1_3 0
Ve2_3 emitter e2_3 0
Iref4 0 iref4 100u
Rref4 iref4 0 1meg
xdac4 ga1_4 ga2_4 gb1_4 gb2_4 ga1_3 ga2_3 gb1_3 gb2_3 ga1_2 ga2_2
+ gb1_2 gb2_2 ga1_1 ga2_1 gb1_1 gb2_1 ga1_0 ga2_0 gb1_0 gb2_0 e1_4 e2_4 iref4 vcas vlogic 0 dac
Ve1_4 emitter e1_4 0
Ve2_4 emitter e2_4 0
Iref5 0 iref5 100u
Rref5 iref5 0 1meg
xdac5 ga1_4 ga2_4 gb1_4 gb2_4 ga1_3 ga2_3 gb1_3 gb2_3 ga1_2 ga2_2
+ gb1_2 gb2_2 ga1_1 ga2_1 gb1_1 gb2_1 ga1_0 ga2_0 gb1_0 gb2_0 e1_5 e2_5 iref5 vcas vlogic 0 dac
Ve1_5 emitter e1_5 0
Ve2_5 emitter e2_5 0
Iref6 0 iref6 100u
Rref6 iref6 0 1meg
xdac6 ga1_4 ga2_4 gb1_4 gb2_4 ga1_3 ga2_3 gb1_3 gb2_3 ga1_2 ga2_2
+ gb1_2 gb2_2 ga1_1 ga2_1 gb1_1 gb2_1 ga1_0 ga2_0 gb1_0 gb2_0 e1_6 e2_6 iref6 vcas vlogic 0 dac
Ve1_6 emitter e1_6 0
Ve2_6 emitter e2_6 0
Iref7 0 iref7 100u
Rref7 iref7 0 1meg
xdac7 ga1_4 ga2_4 gb1_4 gb2_4 ga1_3 ga2_3 gb1_3 gb2_3 ga1_2 ga2_2
+ gb1_2 gb2_2 ga1_1 ga2_1 gb1_1 gb2_1 ga1_0 ga2_0 gb1_0 gb2_0 e1_7 e2_7 iref7 vcas vlogic 0 dac
Ve1_7 emitter e1_7 0
Ve2_7 emitter e2_7 0

* MEASUREMENTS
* Each operating point adds one line a copy to model_dac_currents.txt: current COPY CODE E1 E2,
* in A drawn from the emitter nodes. A negative code has its sign bit high. The file keeps
* ngspice's notes, which reach the log out of order, from splitting a line.
.control
set num_threads=1
op
let logic = v(vlogic)
set high = $&logic
foreach code 0 1 2 4 8 16 31 -1 -2 -4 -8 -16 -31
  let code = $code
  let magnitude = abs(code)
  let level = $high*(code lt 0)
  alter vs dc = $&level
  foreach bit 0 1 2 3 4
    let level = $high*(floor(magnitude/2^$bit) - 2*floor(magnitude/2^($bit + 1)))
    alter vm{$bit} dc = $&level
  end
  op
  foreach copy 0 1 2 3 4 5 6 7
    let e1 = ve1_{$copy}#branch
    let e2 = ve2_{$copy}#branch
    echo current $copy $code $&e1 $&e2 >> model_dac_currents.txt
  end
end
.endc
.end
