Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the requirements and
the plan. A second reading of the plan against the requirements followed later. Each row is a case
that failed on the plan as written, with its fix and the run or test that covers it now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The output phase was counted as a lead while atan2 of the detector voltages is a lag, so a
       perfect circuit read 45 deg off at state 1 and 180 deg off at state 4.
     - high
     - Every phase in the project is a lag behind VCO I.
     - pytest ``test_selftest_sign_*`` (lagging set reads 0, leading set 45 deg at state 1);
       ``selftest`` and ``pd_selftest`` rows.
   * - R2
     - With m = 0.4 and the kit's per-instance mismatch, VCO quadrature spread 2 to 5 deg sigma.
     - high
     - m = 1 (1.3 mA switching and 1.3 mA coupling pair per core); each varactor is ten separate
       svaricap instances at l = 0.8 um.
     - ``quadrature`` row, 16 mismatch samples at tt.
   * - R3
     - With no phase shift in the coupling path, noise picked the direction of the quadrature.
     - high
     - An RC lag of about 30 deg at the coupling-pair bases favours Q lagging I.
     - ``startup`` row (four noise records, two into each core); the ``coupling_sign`` fault is
       not planted yet.
   * - R4
     - The detector cannot see the direction of the VCO, so a part running with Q leading passes.
     - medium
     - The direction is set by R3 and shown at every corner; the datasheet states the limitation.
     - ``startup`` row.
   * - R5
     - Follower and coupling-pair V_CE reached 1.50 to 1.58 V at slow_cold.
     - high
     - Bypassed rppd in each follower collector; coupling-pair bases 0.15 V above the switching pair.
     - ``vce`` and ``vce_selftest`` rows, every corner.
   * - R6
     - During a fast power-up the tails had no base drive and V_CE reached 1.5 to 2.1 V.
     - high
     - Beta-helped bias lines, a 10 ns supply ramp, iref up within 1 ns, and V_CE judged
       through the ramp. The first whole netlist still showed 2.2 to 2.5 V, because the reference
       took 19 ns to charge the bench's 1 pF. The ramp now pushes charge into the reference
       through 2 pF, and the VCO base bias comes from dividers.
     - ``vce`` rows and ``vce_ramp_cold_high``, which cover the 10 ns ramp with iref up in 1 ns;
       recorded runs of the ramp bench cover the 100 ns ramp with iref rising with the supplies
       (Datasheet, Operating conditions).
   * - R7
     - The quad emitter node reaches 1.37 to 1.48 V at fast_hot, above the lv MOS rating.
     - medium
     - lv NMOS cascodes at every DAC output and under the detector quads, bodies on their sources.
     - Own rows ``lvmos`` and ``lvmos_selftest`` (largest voltage between any two lv MOS terminals).
   * - R8
     - A 50 uA keep-alive half cannot follow its emitter node, giving code-dependent phase.
     - medium
     - 0.25 mA keep-alive on every quad half, emitter node at or below 25 fF.
     - Own row ``vm_phase``; ``phase_rms`` rows.
   * - R9
     - A 100 uA bench reference with 10 kOhm in parallel starved the bias.
     - high
     - The bench reference is 100 uA with 1 MOhm and 1 pF.
     - ``function_typ`` and ``function`` rows.
   * - R10
     - Varactors left in accumulation at fast_hot cut the top of the tuning range.
     - medium
     - Varactor gates AC-coupled and biased at vvar (vdd / 2), vtune on the wells; tank sized for
       the oscillation frequency.
     - ``tune_low`` and ``tune_high`` rows.
   * - R11
     - The planned dwell made the self-test bench 25 to 50 minutes a corner.
     - medium
     - The rate is measured on the first whole netlist and the dwell is set from the detector's
       settling (8 ns a state, 20 ns for state 0).
     - CI times in the README.
   * - R12
     - 1 fF more on the I than on the Q inputs shifts quadrature.
     - medium
     - Mirrored I and Q routing in the drawn core.
     - Own row of signoff/vga_core.toml on the extracted core (I and Q input capacitance within
       0.5 fF at every corner).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The phase and amplitude rows judge schematics only, so 30 fF of layout wiring on the quad
       emitters could break code-independent phase while the input-capacitance row still passes.
     - high
     - The configuration of the drawn core must run the top bench with the extracted vga_core at
       all three corners against 4 deg and 1.0 dB.
     - Every bench that holds vga_core simulates its extracted netlist, so the ``phase_rms`` and
       ``amplitude_rms`` rows of ``top`` judge the drawn core at all three corners.
   * - S2
     - Normal mode registered on the tester clock would pass a bench that toggles tclk and fail in
       the array, where tclk is static.
     - high
     - With test_mode low the DAC codes follow code[3:0] through logic with no clock, and pd_en is
       low.
     - ``top`` holds tclk at 0 through all 16 states, and the logic bench steps every code with
       tclk static (``logic_bench`` row).
   * - S3
     - Entering test mode on a running part can pull the detector emitters down while its pads
       hold the collectors up, and no bench did it.
     - medium
     - The detector current ramps in about 10 ns through a filtered mirror, and its load sits under
       a diode that tracks the quad V_BE.
     - ``selftest`` starts in normal mode, raises test_mode on the running part and lowers it
       after state 15; V_CE and lv MOS voltages are judged through both changes.
   * - S4
     - Cascode drains sit up to 1.5 V with bodies on gnd, and an off detector could ground its
       cascode gates, while no row measured lv MOS voltages.
     - medium
     - Cascode bodies on their sources, the off detector keeps its cascode gates at vcas.
     - Own rows ``lvmos`` and ``lvmos_selftest``.

Review of the first cut
-----------------------

Cases seen in runs of the first cut, each fixed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The pd bench at tt with mismatch gave 8.1 and 7.1 deg of self-test error for two seeds,
       because the detector's 6 to 7 mV offset was large against its 93 mV output vector.
     - high
     - The offset came from the quad (2 to 5 mV) and the load resistors (1 to 3 mV), found by
       switching mismatch on one device group at a time. Each quad device is now four instances
       in parallel, the loads have four times the area, and a 24 um input pair with 330 Ohm
       degeneration raises the output vector to about 150 mV.
     - Own row ``pd_selftest`` with ``samples = 8`` at tt; ``selftest`` row.
   * - D2
     - The top deck at ss, -40 C and 2.625 V gave 1.525 V on the VGA quads in the ramp, because
       vcas rose through 14 kOhm and vbq was 0.703 vdd.
     - high
     - vcas takes 400 uA through 3.5 kOhm. vbq is 0.85 vdd less 200 uA of the reference in
       1.3 kOhm, so its drop below vdd moves 37 mV over the supply range.
     - Own row ``vce_ramp_cold_high`` on the ramp bench, slow_cold at 2.625 V.
   * - D3
     - A loaded CI run took 39 minutes, and every selftest run hit the 30-minute limit.
     - high
     - The selftest dwell is 6 ns, the whole-circuit benches save only the device terminals and
       the nodes their figures read, and the maximum step is 2 ps, the fastest of 1, 1.5, 2, 4
       and 6 ps (6 ps stopped in the ramp). Not met: in a fresh-clone CI run with eight runs on
       the eight cores, top takes 16 to 18 minutes and selftest 24 to 27, both with their tuning
       search, so both stay above the 10 CPU minutes aimed at, and both carry a 45-minute
       time-out in the sign-off configuration (README).
     - CPU time of every run in the README.
   * - D4
     - At slow_cold the bias was still moving through the states, so amplitude rose with state
       order and state 0 was read unsettled.
     - medium
     - vcas is faster, vvar comes from a follower that also sinks the varactor gates' charge,
       a PMOS switch that the ramp holds on takes the reference kick capacitor off the loop, the
       DAC mirror drains settle in 4 ns, and the varactor gates settle through 625 Ohm in about
       4 ns. top and selftest read state 0 again after state 15 and fail when the readings
       differ by more than 0.1 dB or 0.2 deg.
     - ``repeat_check`` in pipit/bench.py on every top and selftest run; pytest
       ``test_repeat_*``.
   * - D5
     - The detector input pair had its gates on vcas like its cascodes, so it ran in triode.
     - medium
     - The input gates sit 0.4 V above the tail reference diode on their own bias line, below
       the cascode gates.
     - ``pd`` and ``pd_selftest`` rows at every corner.
   * - D6
     - The detector tail came from en through 12 kOhm and moved 20 % with vlogic.
     - medium
     - A unit npn on vb_pd sets 100 uA, en switches its emitter resistor, and a PMOS mirror
       with three cascodes feeds the tails. en drives only gates.
     - ``pd`` and ``selftest`` benches.
   * - D7
     - The varactor substrate pins were on vtune, unlike the layout.
     - medium
     - The kit's substrate diode (vj = 0.1 V) fails its temperature update above about 52 C, so
       the pins stay on vtune. Shown by a minimal deck, tests/cases/varactor_substrate.sp.
     - A limitation in the datasheet.
   * - D8
     - Every leaf schematic was a grid of devices joined by net labels.
     - medium
     - Every leaf is redrawn with wires, the quads and the cross-coupled pair in view, unit
       arrays for the DAC units and varactors, and the bit driver as a cell of its own
       (dac_driver), placed five times.
     - A sorted comparison of the flattened device lines before and after, identical for every
       cell, and the vm bench at tt with equal figures.
   * - D9
     - vco_start gave a start time for a core that never oscillated.
     - low
     - Each final peak differential amplitude must reach 0.13 V, half the nominal swing at tt.
     - ``startup`` row.

Review of the release
---------------------

A review of the released design read its netlists, benches and logs, reran parts of them with
other loads, supplies, drives and seeds, and found the cases below. This table holds the ones on
the LO port, the detector's drive, supply pushing, phase noise, sign-off time, loop stability and
smaller repairs.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The LO port carried 6.5 to 10.7 % third harmonic, whose phase turns against the
       fundamental's, so the zero crossings that a switching up-converter answers to gave 3.2 to
       3.8 deg RMS and up to 5.9 deg while the fit gave 0.36 to 0.53 deg.
     - high
     - A low-pass around the buffer followers: 1.5 kOhm in each base and 30 fF from the summing
       node back to the LO port, with the summing load as the first resistor. The third harmonic
       is -31.3 to -33.9 dBc and the zero crossings 0.75 to 0.84 deg RMS at the three corners.
       The measurement prints each state's zero-crossing phase and third harmonic beside the fit.
     - Own rows ``zero_crossing_rms`` and ``lo_hd3`` of the top bench, every corner; the loop
       through the capacitor in own rows ``buffer_feedback_*``; pytest ``test_measure``
       (synthetic carriers with a known third harmonic).
   * - E2
     - vvar followed a divider of vdd and the cores' base dividers follow vdd. The tune deck at tt
       gave -543 MHz/V.
     - high
     - vvar is a follower on the reference node iref, which vdd does not move, with a collector
       resistor for V_CE. With vvar held fixed the base dividers gave -0.2 MHz/V against
       +2.5 MHz/V when held fixed too, so they stay a ratio of vdd. The kick capacitor that tied
       vdd to iref is folded into the switched kick, and the beta helpers' collectors are
       filtered, so vdd reaches vvar and vb_vco at -37 dB or less up to 10 GHz. The pushing
       bench gives +0.22, -1.01 and -0.03 MHz/V at tt, slow_cold and fast_hot (sign-off run of
       1c82059).
     - Own row ``supply_pushing`` (at most 50 MHz/V) of the ``pushing`` bench, every corner:
       the tuning search, then vdd 50 mV either side; pytest ``test_pushing``. The AC figures come
       from a scratch run of the bias cell, not CI.
   * - E3
     - The pd bench drove the detector at 0.18 V a side and a 0.379 V LO port, while the circuit
       gives about 0.12 V and 0.34 V. At the real drive the worst mismatch sample moved from 3.83
       to 3.98 deg.
     - medium
     - The pd bench is a command bench that sets both stand-ins to each corner's drive from
       qvco runs and the top bench, through the summing load's own rppd. The detector cell is
       unchanged because every sample meets 5 deg. The 2 deg goal is not met with raw readings;
       the datasheet gives the self-test's error budget and a tester limit with the 16-state
       mean removed.
     - ``pd_selftest`` row, 8 samples at tt at the real drive; pytest ``test_pd_bench``.
   * - E4
     - The LO-port amplitude had 12 to 14 % margin at the corners, and the vm bench gave 0.289 V
       at the fast passives' crossing, where top had not run.
     - medium
     - The DAC full scale is 15 % larger, which also covers the low-pass's loss at the slow
       passives. The top bench runs at all four crossings in ``make crossings``. A top run at a
       crossing in CI would add about 10 minutes to a CI of about 40, so the crossing amplitude
       has no CI row.
     - doc/crossings.md (``make crossings``, top at every crossing); ``function`` row at the
       corners.
   * - E5
     - With all four code bits changing at one instant, the DAC kept the outputs of code 1001
       (top, fast_hot), and the bench skewed the bits with no cause found.
     - high
     - The cause is ngspice 45's d_cosim, which loses input or output changes that reach it
       femtoseconds apart in one time step. The RTL, wrapper and bridges are not at fault, and no
       bridge or d_cosim setting removes it. The top bench keeps its bits 40 ps apart. A top run
       at tt with the bits at one instant met every row (phase_rms 0.491 deg against 0.492).
     - ``cosim_simultaneous_inputs`` in signoff/pending (tool); tests/cases/
       cosim_simultaneous_inputs.sp, run both ways by pytest ``test_cosim``.
   * - E6
     - The varactor substrate pins sat on vtune while signoff/pending no longer said so.
     - medium
     - The row is back, and a test runs its evidence.
     - ``varactor_substrate`` in signoff/pending; pytest ``test_kit`` (the kit's substrate diode
       stops a run at 85 C and runs at 50 C).
   * - E7
     - No run showed the stability of a feedback loop.
     - high
     - The loops bench cuts every loop at one device terminal and takes its loop gain by double
       injection (Middlebrook's minor loop gain for the followers). Every loop met 45 deg and
       10 dB at the three corners, so no circuit changed. The loops are listed below.
     - Own rows ``*_phase_margin`` and ``*_gain_margin`` of the ``loops`` bench, every corner.
   * - E8
     - dac_msb_weight moved the model's figures only in a manual run.
     - medium
     - The model's fitted MSB ratio of each path has its own row, 1.9 to 2.1.
     - Own rows ``model_msb_i`` and ``model_msb_q``; fault ``dac_msb_weight_model`` fails
       ``model_msb_i``.
   * - E9
     - CI took 63 to 69 minutes and 383 CPU minutes, with top and selftest at 18 to 29 minutes a
       run.
     - high
     - The tuning search starts powered near each corner's voltage and runs three 13.5 ns runs
       instead of five of 40 ns, the model shares the tune deck, the transient benches run at
       reltol 1e-3, and the model's DAC operating points converge with rshunt. The fresh-clone CI
       of 805c954 took 38.8 minutes and 252 CPU minutes. Not met: selftest takes 13.8 to
       15.3 minutes a run against 12, and the whole CI 38.8 minutes against 35.
     - ngspice's statistics and the run times in the design notes (CI time).
   * - E10
     - A truncated raw file ended the measurement with a Python traceback.
     - low
     - The raw reader names the file and the missing points or header line in one line.
     - pytest ``test_truncated_*``, ``test_raw_without_point_count_names_the_line``,
       ``test_missing_raw_names_the_file``.
   * - E11
     - Phase noise -98.8 dBc/Hz at 1 MHz, read at vtune 1.25 V: swing 0.24 V, noise factor 9.7,
       the four Nx = 1 pair transistors of a core and the lag resistors the main sources.
     - medium
     - Both pairs degenerated, the switching pair at Nx = 6, the tank at 0.91 nH with eleven
       varactor rows. The noise factor is 4.7 and the estimate -102.3, -103.8 and -101.2 dBc/Hz
       at tt, slow_cold and fast_hot at each corner's 5.8 GHz tuning voltage. The ISF cross-check
       gives -104.5 dBc/Hz at tt (``make isf`` of b98b502). Not met: -108 dBc/Hz. A coupling ratio of 0.32 gave
       -106.0 dBc/Hz but 9.1 deg of quadrature error under mismatch, and 0.8 gave 3.1 to 3.6 deg,
       so the ratio stays at 1 and the swing near 0.23 V.
       Left open: less excess gain at the slow passives' crossing at vtune 0, where the swing
       still grows at 100 ns (Design notes, VCO).
     - Stretch row ``phase_noise`` (Leeson), every corner, at the searched voltage, in the
       sign-off run of 1c82059 and CI; ``make isf`` outside CI; pytest ``test_phase_noise`` and ``test_isf``.
   * - E12
     - A tester clocking 10 ns after test_mode rises reads state 0 before the detector has turned
       on, up to 6.1 deg off at slow_cold, and fails a good part.
     - medium
     - The datasheet's Production test puts the first rising tclk at least 20 ns after test_mode.
     - ``selftest`` row, whose bench holds state 0 for 20 ns.

Review of the next steps
------------------------

A later review read the plan's next steps (the whole IP drawn, and the 64-state version with a
per-part trim) against the project as built. F1, F2 and F4 concern the 64-state version, which is
not built yet. F3 and F5 concern the drawn VCO core and DAC.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F3
     - Drawing vco_core removes CP1 and CP2 (20 fF a tank node), which stand for the routing to
       the other core, vga_core, the detector and the inductor, so that wiring would leave every
       simulation. The top of the range at the slow passives' crossing had 1.3 % left, and the two
       cores are one cell, so a tp-against-tn row says nothing of quadrature.
     - high
     - The tank wiring is two 10 fF estimated loads on each of ip, in, qp and qn in the qvco,
       equal on I and Q. vco_core is drawn and extracted in every bench, with its varactors in a
       schematic leaf of their own (vco_varactor). Extraction moved the range 1.1 % down at the
       bottom and 1.4 % at the top at tt, and the tank inductor went from 0.91 to 0.93 nH so that
       both ends keep 2 % margin.
     - Own rows ``tune_low_margin`` and ``tune_high_margin`` (at most 5.611 and at least
       5.993 GHz) at every corner, ``tune_low_margin_crossings`` and
       ``tune_high_margin_crossings`` at the four crossings (signoff/vco_crossings.toml), and
       ``quadrature_nominal`` (at most 1 deg without mismatch) at every corner, all with
       vco_core extracted; ``tank_capacitance`` and ``coupling_capacitance`` of
       signoff/vco_core.toml; fault ``quad_collector_swap`` (LVS).
   * - F5
     - A DAC-only budget of 25 fF hands the DAC the whole emitter node, whose cascode drain alone
       is about 21 fF, while the route and vga_core's emitter tracks come on top.
     - medium
     - The row is on the whole emitter node at 11.6 GHz, with vga_core extracted and the route
       between it and the DAC as a 3 fF estimated load on each side in the vector modulator. Not
       met: with dac extracted the node carries 46.6 to 47.7 fF at the three corners, 34.8 fF of
       it from the DAC (26.8 fF in its transistors, nearly all the 44 um cascode's drain), and
       38.2 fF at tt with the DAC's schematic. A 16 um cascode still leaves about 28 fF and takes
       the cascode source to 0.18 V at slow_cold. The budget proved real: with dac extracted the
       top bench missed its zero-crossing row at slow_cold (1.66 deg RMS), so the benches
       simulate the DAC's schematic until the node meets its budget.
     - Own rows ``emitter_node_e1`` and ``emitter_node_e2`` of the ``emitter_node`` bench, every
       corner, and ``dac_extracted_in_benches``, both open in signoff/pending;
       ``output_capacitance`` of signoff/dac.toml; fault ``unit_wrong_bit`` (LVS).

Feedback loops and start-up
---------------------------

Each loop is cut where its impedances allow, with its own load, in the loops bench. Phase and gain
margins are at tt, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 12 30 20 20 9 9

   * - Loop
     - Block
     - Cut at
     - Start-up shown by
     - PM (deg)
     - GM (dB)
   * - ref
     - bias: Q0, Q1 and the beta helper Qh_ref
     - base of Qh_ref
     - the bench's reference current, no zero state
     - 89.0 / 89.2 / 88.9
     - 64.4 / 64.7 / 64.1
   * - mirror
     - bias: PMOS diode M1 with M2 and M3, fed by Q4 on Q2
     - gates of M1 to M3
     - follows ref
     - 88.7 / 88.7 / 88.8
     - 20.5 / 20.5 / 20.5
   * - vcas
     - bias: diode M5 behind R8
     - gate of M5
     - resistor-fed, no zero state
     - 103.8 / 102.4 / 105.2
     - 13.6 / 13.9 / 13.3
   * - vbq
     - bias: Q9 over Q10
     - base of Q9
     - resistor-fed, R15 holds vbq
     - 180 / 180 / 180 (loop gain below 1)
     - 62.9 / 63.0 / 62.7
   * - vvar
     - bias: follower Q13 into C2 and the varactor-gate networks
     - emitter of Q13
     - divider-fed, no zero state
     - 124.1 / 119.7 / 126.5
     - 24.0 / 24.4 / 23.2
   * - dac
     - dac: diode M1 with the 62 half units, M2 and M3
     - gates of all 65
     - follows mirror
     - 99.7 / 101.4 / 98.1
     - 35.5 / 35.4 / 35.5
   * - pd_mirror
     - pd_mixer: PMOS M9 through the cascode M11, with M10
     - gates of M9 and M10
     - en raised on a running part (pd, selftest)
     - 86.7 / 89.9 / 85.4
     - 11.7 / 13.2 / 12.1
   * - pd_tail
     - pd_mixer: diode M5 with the tails M3 and M4
     - gates of M5, M3 and M4
     - as pd_mirror
     - 97.1 / 95.4 / 98.2
     - 33.0 / 32.7 / 33.0
   * - buffer
     - buffer: follower Q1 into the LO port and the detector inputs
     - emitter of Q1
     - follows vb_buf
     - 61.0 / 62.0 / 60.5
     - 28.4 / 28.3 / 28.3
   * - buffer_feedback
     - buffer: the LO low-pass loop, Q1 back through C3 and R7
     - base of Q1
     - follows vb_buf
     - 180 (|T| < 1)
     - 12.7 / 12.2 / 13.2
   * - vb_vco, vb_buf, vb_pd
     - bias: beta-helper followers Qh_vco, Qh_buf and Qh_pd
     - their emitters
     - follow ref
     - 91.6 to 93.0
     - 35.1 to 37.9
   * - VCO cores
     - vco_core: cross-coupled pairs, positive feedback by design
     - not cut
     - ``startup`` row (vco_start, four seeds from the supply ramp, Q lagging I)
     -
     -

The bias cell is not self-biased: the bench's reference current charges iref from the start and
the kick path only speeds it up, so it has no zero-current state. Its settled currents after
power-up are shown only through vco_start and top, which cannot pass without them. The buffer's
second follower Q2 mirrors Q1 and is not cut separately.
