Pipit vector modulator against single-path codes, for the model's gain against code
.param lo_amplitude=0.18
.include $ROOT/spice/vector_modulator.spice
.option method=gear reltol=1e-3

* SUPPLIES
Vdd vdd 0 PWL(0 0 10n {vdd})
Vlogic vlogic 0 PWL(0 0 10n {vlogic})
Vlo lo_supply 0 PWL(0 0 10n {vdd})
Vbuf buf_supply 0 PWL(0 0 10n {vdd})

* BIAS
Vbq vbq_source 0 PWL(0 0 10n {vdd-0.75})
Rbq vbq_source vbq 1k
Vcas vcas_source 0 PWL(0 0 10n 1.05)
Rcas vcas_source vcas 1k
Iref_i 0 iref_i 100u
Rref_i iref_i 0 1Meg
Iref_q 0 iref_q 100u
Rref_q iref_q 0 1Meg

* DUT
xdut ip in qp qn i_s i_m4 i_m3 i_m2 i_m1 i_m0 q_s q_m4 q_m3 q_m2 q_m1 q_m0
+ vbq vcas iref_i iref_q outp outn vdd vlogic 0 vector_modulator

* LOADS
* The follower replica has its own supply to keep its 4 mA out of the core current.
xcout outp 0 cparasitic C=30f
xcoutn outn 0 cparasitic C=30f
xqfp buf_supply outp lop 0 npn13G2 Nx=2
xqfn buf_supply outn lon 0 npn13G2 Nx=2
Rfp lop 0 590
Rfn lon 0 590
Rlo lop lon 500
Clop lop 0 150f
Clon lon 0 150f

* STIMULI
* Quadrature source around vdd, Q lagging I, at the qvco's own swing
Vip ip_source lo_supply SIN(0 {lo_amplitude} 5.8g 0 0 0)
Vin in_source lo_supply SIN(0 {lo_amplitude} 5.8g 0 0 180)
Vqp qp_source lo_supply SIN(0 {lo_amplitude} 5.8g 0 0 -90)
Vqn qn_source lo_supply SIN(0 {lo_amplitude} 5.8g 0 0 90)
Rip ip_source ip 100
Rin in_source in 100
Rqp qp_source qp 100
Rqn qn_source qn 100

* Code k of the sweep starts at 14 + 3k ns. The model bench writes the code lines into the run
* folder from its own sweep.
.include model_vm_codes.inc

* MEASUREMENTS
.save v(lop) v(lon) v(ip) v(in)
.tran 0.862069p 77n 0 3p

.control
set num_threads=1
run
write model_vm.raw
rusage all
.endc

.end
