Design review
=============

The plan of vesh was read, before any design work, against the specification by reviewers who had no part in it. Each worked concrete cases by hand (headroom, range, stability and start-up at the worst corner, the CPU time of the longest run) and reported only faults that a case could show. Two device facts behind R3 and R6 were then checked on the PDK models with ngspice. Every finding was fixed in the plan before the first circuit. The table gives the failing case, its severity, the fix and the test or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In a hold-state ``.op`` the top plates, the CMFB control node and the CMFB capacitor plates only see capacitors and off switches, so gmin sets them. The output common mode can rail and gain, phase margin and noise are then those of an amplifier that is not operating.
     - serious
     - Every small-signal bench first runs a short transient to a settled state, ties each floating node through 1 GH to a source at its settled voltage and prints ``op_error_mv``, which fails above 5 mV.
     - ``op_error_mv`` in ota_ac, loop, cm_loop, boost_loop and noise
   * - R2
     - The common-mode loop never passes through TP and TN, so a break at the OTA inputs finds no common-mode crossover. In track the load falls to about 0.7 pF a side.
     - serious
     - The cm_loop bench breaks the loop at the CMFB control node in both hold and track and reports the worse margin.
     - row cm_phase_margin
   * - R3
     - PH2 transmission gates have about 0.57 V of gate drive at mid-scale at ss_cold, so a 1 to 2 kohm switch puts a pole at 400 to 800 MHz, 14 to 27 degrees inside the loop, and its resistance moves with the signal.
     - serious
     - The PH2 switches are bootstrapped NMOS devices with Ron of at most 250 ohm over 0.37 to 0.77 V at ss_cold.
     - switch testbench (``make switch``) at ss_cold, row phase_margin at ss_cold
   * - R4
     - With the plan's own feedback factor, gm and load the crossover is 240 MHz at typical and about 300 MHz at ff_cold. Two poles at 2.5 times the crossover give 46 degrees, and an NMOS cascode with L of 1 um puts the folding pole near 1.5 times the crossover.
     - serious
     - The phase budget is a sum at the worst corner (folding pole at 5 times the crossover, PH2 switch pole at 10 times, doublets, Cgd zero and wiring), which leaves 63 degrees. The NMOS folding cascodes keep L at 0.5 um or less.
     - row phase_margin at ff_cold and ss_cold
   * - R5
     - A folding sink equal to the tail leaves one cascode branch with no current while a full-scale hold edge steers the pair, so the folding node rises and the pair leaves saturation.
     - serious
     - Sinks carry 1.33 times the tail (320 uA against 240 uA) and loads 200 uA. TRIM scales tail, sinks and loads together.
     - ``min_branch_ua`` in the settle testbench, held above 10 uA by the project row cascode_branch_current
   * - R6
     - A plain folded cascode reaches only 45 to 55 dB, because the NMOS gm/gds at the sinks' and cascodes' VDS of 0.2 to 0.3 V is 15 to 24 and the folding node carries the sink and the pair in parallel. Tables at 0.3 and 0.6 V alone overstate the sinks.
     - serious
     - Both cascodes are gain-boosted from the first cut, each booster with at least 25 dB and its loop held to 45 degrees. The gm/ID tables are also swept at VDS of 0.15 and 0.2 V.
     - rows ota_gain, boost_phase_margin and startup
   * - R7
     - Gain compression, slew-limited settling and charge-injection residue land in the third-harmonic bin in phase, so adding them in power understates the spur. At ss_hot with 60 dB of gain the sum reaches -62 to -64 dBc.
     - serious
     - Spurs are budgeted by amplitude at ss_hot (compression -74 dBc, settling -80, injection -82, tracking -76 in quadrature), which sums to -67.7 dBc. Gain may fall by at most 3 dB at 0.2 V per side.
     - row sfdr at every corner, ``gain_swing_db`` in ota_ac and the project row gain_drop_at_swing
   * - R8
     - With 250 uV of model noise each of 32 bins holds about 60 uV, which moves a -68 dBc spur by 1.5 to 2 dB rms and makes a 3 dB agreement limit close to a coin toss.
     - serious
     - The model's 64-sample SFDR runs with noise off. Noise enters only the 4096-sample SNDR.
     - row model_agreement at every corner (model testbench), and the model tests ``test_noise_off_ignores_the_seed`` and ``test_seeds_on_the_figures``, in which two noise seeds give exactly the same 64-sample SFDR
   * - R9
     - At the fast corner and 85 C the noise sum is 278 uV against 280 uV. A resistive DC path at the top plates would add another 2kT/Cs.
     - serious
     - The budget is 215 uV for the hold part and 245 uV in all. The DC path in the noise testbench is an inductor, and the testbench prints each term.
     - row noise at every corner, ``ktc_uv`` and ``hold_uv`` in the noise testbench
   * - R10
     - If EN low opened the reference branch, 50 uA would charge the 1 pF IREF pin past VDD in about 25 ns. In silicon a diode clamps it into VDD, and in ngspice the run fails to converge.
     - serious
     - EN low shunts IREF to VSS and switches the VCMO divider off.
     - startup testbench holding EN low for 100 ns first and printing ``iref_peak_v``, which must stay below VDD
   * - M1
     - VCMO at VDD/2 gives a swing of 0.37 to 0.77 V at 1.14 V and moves the hold input common mode by about 26 mV.
     - minor
     - Budgets use VDD/2. The input common-mode range is measured once and stated in the datasheet.
     - bench/input_cm.sp at the four corners (``make input-cm``), whose range of 0.425 to 0.95 V the datasheet states
   * - M2
     - A bootstrapped gate cannot stay within VDD of the substrate.
     - minor
     - The rule is restated as gate-to-channel, gate-to-drain and drain-to-source voltages of at most VDD in steady state, with any transient above VDD + 10 % shorter than 0.3 ns a cycle.
     - switch testbench (``make switch``)
   * - M3
     - CLK to PH2 is about 0.75 ns at ss_hot against 0.7 ns.
     - minor
     - The limit is 0.8 ns with PH2 derived from PH1E, which the settling budget absorbs.
     - clock testbench (``make clock``) at ss_hot
   * - M4
     - The effective load at ss_hot is about 1.05 pF with slow capacitors and output junctions, a time constant of 0.88 ns.
     - minor
     - The budget carries corner capacitor values, and the PLUS plate of each cap_cmim goes to TP.
     - row settling at ss_hot
   * - M5
     - A whole CI run is about 55 CPU minutes, 35 minutes on 2 cores.
     - minor
     - Tight tolerances are kept to the sfdr and model testbenches, and the CPU time of the first sfdr run is recorded.
     - README (CPU time of the sfdr run at tt)
   * - M6
     - Row 6 had no budget.
     - minor
     - At ss_hot it is 60.4 dB with 245 uV of noise and -67.7 dBc of spurs.
     - row sndr_model at every corner (model testbench), with the planted fault tests/faults/sampling_capacitor_short.patch
   * - M7
     - The PH1 output reset at mid-rail has weak drive too.
     - minor
     - It must leave under 1 mV of output difference at the end of track at ss_cold.
     - sampler check at ss_cold
   * - M8
     - Rows hold at TRIM 10 only.
     - minor
     - The datasheet states which codes are guaranteed.
     - trim testbench, and the settle, sfdr, ota_ac, loop, power and startup testbenches at every code and corner (``make trim-codes``), tabulated in the datasheet

Checked with no fault: PMOS pair headroom at 1.14 V and -20 C, the top plate's dip at track start, droop over the 50 ns hold at 85 C, slew rate, power before the noise knob, CMFB start-up from uncharged capacitors and the mismatch rows.

Second review
-------------

A second reading of the plan and the specification, with nothing simulated, gave three more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Nothing in track auto-zeroes the OTA, so its flicker noise appears in full in each held sample. Integrating from 1 MHz leaves out the band below, about 90 uV if the flicker corner sits at 10 MHz.
     - serious
     - The noise testbench integrates the hold noise from 1 kHz and prints the part below 1 MHz on its own (``lf_uv``).
     - row noise
   * - S2
     - With zero input and an OTA that never starts, the reset and the equal sampling capacitors give a first held sample of 0 V, so the start-up time looks short. With other inputs one sample that crosses the right value by chance also counts.
     - serious
     - The startup testbench applies a steady full-scale differential input and reports the first sample from which every later one stays within 2 LSB. It fails if there is none.
     - row startup
   * - S3
     - Every testbench holds TRIM at 10 and EN high, so a trim branch that never turns on, or a booster left on in power-down, passes every row.
     - serious
     - A trim testbench steps the four codes and EN low and checks the tail, sink and load currents against their ratios and the disabled supply current.
     - project rows trim_ratio and disabled_current

Each case held for the plan. The figures below come from the schematic in the whole run of 25 December 2026. The part of the hold noise between 1 kHz and 1 MHz (S1) reads 56.5 uV at tt and 85 C and 75.3 uV at ff_cold and 85 C, and it is part of the noise row, which stays pending at ff_cold. With a steady full-scale input (S2) the first sample from which every later one stays valid comes 222.5 ns after EN rises at tt and 347.5 ns at ss_cold. The trim testbench (S3) reads at most 2.53 % of ratio error, at ss_cold, and at most 0.19 uA with EN low, at ss_hot. A planted fault that drives the TRIM0 switch from TRIM1 moves the ratio error to about 26 % and fails the trim_ratio row at every corner.

Review of the first landing
---------------------------

The netlists, testbenches, configuration and pending list of the first landing were read and its whole run was repeated on a clean clone. The circuit behaved as planned. The findings concern the testbenches meeting the drawn core, whose extracted netlist renumbers devices and keeps only the net names labelled in the layout's top cell.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - settle and settle50 read the folding-cascode currents, trim the tail, sink and load currents, through device probes inside the OTA, and noise computed the feedback factor from the input pair's gate capacitance. None of these survives extraction, so the rows would fail once the core is drawn.
     - serious
     - Each current is read from a copy of the device in the testbench, whose terminals follow the probed node voltages of the core. The noise testbench measures the feedback factor in an AC run, from the top plates against the outputs, and the top plates' total capacitance from a current injected there.
     - rows cascode_branch_current, trim_ratio and noise on the extracted core, and the planted trim fault
   * - L2
     - loop and noise wired the switches, sampler, core and bias by hand as vesh_th does, so a change to vesh_th would leave them measuring the old circuit. The hold-state fixture was repeated in four testbenches.
     - moderate
     - netlist/switched_core.spice holds every block of the track-and-hold except the clock generator, with the top plates and the OTA inputs as separate ports. vesh_th and the small-signal testbenches instantiate it, and loop alone breaks the join. bench/hold_fixture.inc holds the hold-state fixture.
     - rows phase_margin, cm_phase_margin and noise
   * - L3
     - function, settle, settle50 and startup reached their first time point through ngspice's fallback after a failed operating point.
     - minor
     - They start from zero with ``uic``, as the supply ramps from zero.
     - the whole run, which notes no fallback
   * - L4
     - cm_loop instantiated the OTA and the CMFB apart to cut the CMFB control node, so on the drawn core it would still simulate their schematics. ota_ac, loop and boost_loop tie and inject at nets inside the core by name.
     - serious
     - The core has a strap between the CMFB capacitors' node VCMFB and the CMFB sinks' gates VCMFBG, and cm_loop breaks the loop there with a voltage and a current injection, as boost_loop does at the booster straps. Every net of the core is labelled in the layout's top cell.
     - rows cm_phase_margin, boost_phase_margin, phase_margin and ota_gain on the extracted core

With ``uic`` every capacitor starts uncharged, as the startup testbench's own description assumes. Before, the operating point at zero supply had precharged the outputs, VCMO and the refresh plates to 0.3 to 0.5 V, and it had put a 0.50 V peak on the IREF pin at tt in the first nanosecond. The startup figures moved accordingly (at tt on the schematic, the first valid sample from 222.5 ns to 197.5 ns and the IREF pin headroom from 0.70 V to 1.16 V). The other testbenches moved by well under their limits' margins.

On the extracted core, in the whole run of 25 December 2026 (see the README), the least folding-cascode current reads 55.8 uA at ss_cold, the worst trim ratio error 2.67 % at ss_cold, the noise 280.5 uV at ff_cold and 85 C, and the common-mode phase margin 70.9 deg at ss_hot. The planted trim fault still fails the trim_ratio row at every corner, and the run notes no transient fallback.

Review of the OTA layout and model landings
-------------------------------------------

The netlists, the layout picture, the configuration and the pending list were read after the OTA core was first drawn, and the whole CI was run on a clean clone. Four findings followed, each fixed as below. The figures come from the extracted core in the clean-clone run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L5
     - The extracted core rang after the hold edge with a period of about 7 ns (lobes of 0.18 mV at 9 ns at ss_hot and 0.19 mV at 7 ns at tt), because every booster crossed below the hold loop's crossover. The settling row read 0.099 mV only because a zero crossing lay near 10 ns.
     - serious
     - Every booster now crosses above the loop crossover at every corner on the extracted core (see doc/failures.rst, "Gain-boost boosters below the loop crossover"), with at least 55 degrees of booster phase margin.
     - the project row settling_tail (settle.tail_error_mv, the largest error from 10 ns after the hold edge to the end of the hold, at most 0.2 mV) at every corner, and boost_phase_margin
   * - L6
     - The whole CI took about 190 CPU minutes, over 95 minutes on a 2-core machine against CI's limit of 120.
     - serious
     - The rows simulate the extracted core with its parallel fingers merged into m copies (python/vesh/merge.py), which reads the same figures as the flat extraction in about 40 % less time.
     - the clean-clone run's CPU time, stated in the README
   * - L7
     - Three couplings of the drawn core were not mirrored: YP and YN to VDD (28.4 and 23.4 fF), GPP and GPN to VDD (8.6 and 6.0 fF), XP and XN to VBN (7.9 and 5.9 fF).
     - moderate
     - Each main row is drawn so that, turned about its own centre, it maps side P onto side N, with the lines over it.
     - the extracted pairs in doc/layout.rst (``make couplings``), and the supply rejection with five mismatch samples in the datasheet (``make psrr``)
   * - L8
     - Merging the extracted parallel fingers into multi-finger devices raised the noise at tt and 85 C from 272.0 to 282.7 uV, unexplained.
     - moderate
     - The kit's outer fringe capacitance is divided by ``ng``, so an ``ng`` merge drops fringe that the drawn fingers have. The merge writes ``m`` copies, which the model multiplies in full.
     - doc/failures.rst, "Finger merge of the extracted core", tests/test_merge.py, and the flat extraction against the merged one in the same entry

Review of the interleaved mode and the drawn front end
------------------------------------------------------

The plan of the two-channel interleaved mode and of the drawn front end was read by a reviewer who had no part in it, against the specification, the netlists and the kit's standard cells, with short ngspice runs of the clock path and the switches on 16 and 32 mismatch copies. Every finding was fixed in the plan before the cells were built. The drawn front end is not built yet, so only the interleaved mode's findings have a test today.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A channel's own path from MCLK through its AND gate and clock generator to the top-plate switch varies by 2.56 ps at tt and 4.03 ps at ss_cold at one sigma, so two channels differ by 10.9 and 17.1 ps at 3 sigma, against a 5.5 ps budget.
     - serious
     - One shared NMOS switch a side (sample_switch, nodes TPS and TNS) joins both channels' top-plate switches to VCMT and opens on every falling edge of MCLK, before the tracking channel's PH1E falls.
     - ti_timing: rows ti_sample_margin at every corner and ti_sample_margin_mismatch on 16 mismatch samples at tt and at ss_cold
   * - T2
     - The 16 um top-plate switch is 122.6 ohm with 1.1 % sigma at ss_cold, 4.5 ps of equivalent skew between channels at 3 sigma against 1 ps. A bandwidth read from the input to the bottom plate levels off and cannot see it.
     - serious
     - The track bandwidth is read across Cs (XP less TP), skew, bandwidth and gain mismatch share one budget in the image bin, and the top-plate switch is widened.
     - ti_timing, which reads the track bandwidth from the lag across Cs behind the same ramps (rows ti_track_bandwidth and ti_track_bandwidth_mismatch) and skew and bandwidth mismatch as one delay (rows ti_skew and ti_skew_mismatch)
   * - T3
     - With the divider reset into the wrong state, channel B's clock generator sees CLK low when EN rises and holds at once, so both channels can hold at EN and channel A does not hold first.
     - serious
     - Two kit flip-flops synchronise EN to MCLK. The divider is released while MCLK is high, channel A's clock generator while CLKA is high and channel B's one period later while CLKB is high.
     - ti_order: row ti_channel_order with EN rising while MCLK is low and while it is high, at every corner, and the planted fault tests/faults/channel_b_unsynchronised_enable.patch
   * - T4
     - Two switched cores on one IREF pin put two reference diodes in parallel and halve every mirrored current, so the pair's gm falls to about 1.1 mS and row 1 fails.
     - serious
     - bias_gen moved out of switched_core into the top cells, and the switched core takes the bias nodes as ports.
     - the whole run of the refactor alone (README, "Results"), and ti_staircase, which runs both channels from one bias generator
   * - T5
     - The 24 um output reset pair is 1.63 kohm at mid-rail at ss_cold and leaves about 2.8 mV of a 0.35 V difference after 5.2 ns of reset.
     - serious
     - The reset pair is widened.
     - ti_staircase: row ti_reset_residue at every corner, and ``make track-duty`` for vesh_th at 25 % track (doc/corners.rst)
   * - T6
     - The image-bin terms add: 5.5 ps of random skew, 1 ps systematic, 1 ps of bandwidth mismatch and -75 dBc of gain mismatch come to -67.6 dBc.
     - minor
     - One -70 dBc budget for the image bin, with 4.5 ps of timing in all and at most 0.5 ps systematic.
     - rows ti_skew and ti_skew_mismatch hold the timing part; the image spur itself needs the interleaved model, which is not built yet
   * - T7
     - A mismatch run at tt alone misses the worst corner, and five samples pin a sigma only to within 0.6 to 2.9 times.
     - minor
     - The timing and bandwidth runs use 16 samples at tt and at ss_cold.
     - rows ti_sample_margin_mismatch, ti_skew_mismatch and ti_track_bandwidth_mismatch
   * - T8
     - MCLK to PH2 rising is about 0.86 ns at ss_cold against the 0.8 ns loop closure of the settling budget.
     - minor
     - Row 1 keeps its margin, and vesh_ti's timing is stated from MCLK.
     - row settling (row 1 of the specification) on vesh_th; the datasheet's timing of vesh_ti from MCLK is not written yet
   * - T9
     - Rows judged on vesh_ti would break row 7 (about 2.2 mW) and row 1's 50 ns hold.
     - minor
     - The specification's rows stay on vesh_th, and vesh_ti has rows of its own.
     - rows of their own for vesh_ti (ti_ in signoff/vesh.toml); row 7 and row 1 stay on vesh_th
   * - T10
     - CHA as "high while channel A holds" overlaps channel B's valid window.
     - minor
     - CHA names the channel that held last.
     - ti_order, which checks CHA after every hold edge
   * - T11
     - 18.125 MHz is 29/128 of 80 MS/s, so the transistor spectrum of the interleaved mode needs 128 samples, about 1.65 us of both channels.
     - minor
     - The interleaved spectrum comes from the model, checked against one 128-sample transistor run at tt, counted in CI's budget.
     - not built yet: the interleaved model and its transistor spectrum are the next step

Review of the noise landing
---------------------------

The netlists, the settling plot, the configuration, the lock and the pending list were read, and the whole CI was run on a clean clone of the noise landing with an empty HOME. It passed, and the extracted core settled monotonically. The same run took 210 CPU minutes on the review's machine and 95 on the machine that built it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - CI's CPU time differs by more than two times between machines of one kind. At 210 CPU minutes a 2-core machine needs 80 to 105 minutes of CI's 120 before the interleaved benches are added.
     - serious
     - CI's cost is stated in yardsticks, CPU seconds over those of one fixed single-threaded ngspice run measured in the same session, and held at 350 with the interleaved mode in. The planted model fault names a project row whose testbench makes the model's block runs alone, the start-up testbench stops at 750 ns, and the long transients use the KLU solver. A faster VCMT replica and divider let the SFDR record start at the eighth sample and the interleaved timing be read settled by 208.8 ns, the small-signal testbenches take their step limit only in the last 100 ns, and ti_order runs at loose tolerances.
     - the clean-clone run's CPU time and yardstick, stated in the README; about 320 yardsticks against 350 in the run of commit b4fb12b (328 in that of de7aa52), met, with the aim of 300 not reached (doc/failures.rst, "Final CI cost")
   * - N2
     - The first four to six held samples of the sfdr record carry a decaying, signal-following error (208 uV at ss_hot, 124 uV at tt), which sets the SFDR at tt and the model's agreement.
     - serious
     - The record starts at the eighth held sample, once the bias nodes have settled from start-up, which the faster VCMT replica and reference divider bring in by about 0.3 a cycle at tt, and runs at a tighter tolerance, which leaves about 1 uV of numerical noise on the held samples. Records from samples 8 to 20 differ in SFDR by no more than 0.05 dB at tt and ss_hot.
     - project rows sfdr_startup_residue at every corner and sfdr_startup_residue_mismatch on the five mismatch samples, at most 20 uV
   * - N3
     - trim_ratio read 2.99 % against 3 % at ss_cold, because the VCMT replica's current followed the trim code and VCMT fell 47 mV at code 11.
     - minor
     - The VCMT replica is fed from IREF ahead of the trim, so VCMT moves by under 1 mV over the four codes at every corner.
     - row trim_ratio, at most 2.5 % at every corner (0.98 % at worst, ss_cold, in the whole run named in the README)
   * - N4
     - The stretch row settling_50msps reads 1.17 mV at ss_hot since the output capacitors that narrow the noise bandwidth were added.
     - minor
     - None. The trade of settling against noise stays, and the row stays a stretch.
     - stretch row settling_50msps, printed
   * - N5
     - The datasheet's design section gave 0.4 pF on each output inside the core, where the netlist has about 1 pF.
     - minor
     - Corrected.
     - doc/datasheet.rst
   * - N6
     - The datasheet gave the output common mode as VCMO over the whole input common-mode range, and the current with EN low without its conditions.
     - minor
     - Both narrowed to the conditions under which they hold.
     - doc/datasheet.rst, README
