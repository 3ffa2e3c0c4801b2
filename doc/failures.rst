Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from the schematic at the corner named, through ``signoff sim signoff/vesh.toml BENCH --corner CORNER`` unless another run is named.

Start-up from a full-supply operating point
-------------------------------------------

The whole circuit's ``.op`` failed at ss_cold, and at tt too once the hold-state ties were added, because the clock generator's RELEASE latch has no reliable operating point at full supply. Every transient testbench therefore starts with VDD, EN and TRIM1 at zero and ramps them over the first nanosecond (10 ns in the small-signal testbenches). The small-signal testbenches drive the phases from ideal sources, since their AC operating point has to be found at full supply.

Phases at full level with the supply at zero
--------------------------------------------

The first versions of the loop and noise testbenches drove PH2 and PH1B at full level from time zero while VDD was still zero, which forward-biased well junctions in the switches and stopped the noise run at its first time point ("trouble with node iref"). The phases that are high in hold now ramp with the supply, as do the input sources.

CMFB too slow from power-up
---------------------------

The function testbench first read 3.4 mV of error on its first sample and the settle testbench drifted by 2.4 mV over the hold, because the output common mode was still near 0.83 V. One refresh capacitor against four sense capacitors removed only a fifth of the common-mode error each cycle, so the loop needed about 25 cycles from power-up. The refresh capacitors were raised to four units a side, which halves the error every cycle, and start-up fell from 422 ns to 172 ns at tt. The function and settle testbenches now run four and eight cycles before their first read.

Bias start-up at ss_cold
------------------------

The first bias generator rested at ss_cold with every current off, because VBPC was fed from VBN through the PMOS reference cascode and so closed a loop with a zero-current state. VBPC is now fed from IREF directly, and no self-biased loop is left.

CPU time of the sfdr testbench
------------------------------

The first sfdr run at tt, with reltol 1e-5, abstol 1e-13, vntol 1e-7 and a 20 ps step limit, took 455 s of CPU time. A run over 6 minutes counts as a design problem to be solved before the corners. With reltol 1e-4 and the same step limit it took 291 s and gave 91.6 dB against 90.6 dB, which is within the accuracy that a 63 dB limit needs. Dropping the step limit made the run slower (547 s), so it stays.

Held-sample noise above 280 uV
------------------------------

The noise testbench first read 384 uV at tt and 85 C against the limit of 280 uV, with 105 uV of kT/C and 369 uV of hold noise (``signoff sim signoff/vesh.toml noise --corner tt``). The per-generator table that ngspice prints with a summary count on ``.noise`` put 42 % of the output noise in the two NMOS-cascode boosters, but attempt 2 showed that table to be wrong for these OSDI devices, so it is no longer used.

Attempt 1. The NMOS-cascode boosters were scaled to three times their current and width and 0.4 pF of cap_cmim was added on each output. The booster loop then crossed at 632 MHz with 38.8 degrees, so 60 fF of cap_cmim was added on each booster output, which restored 59.9 degrees at 307 MHz. Before that capacitor was added the noise read 313 uV (295 uV of hold noise) at tt and 85 C, and settling at ss_hot was 0.027 mV. The transient start of the loop and noise testbenches then stopped with "timestep too small" at tt, before the 1 Tohm shunts described below were added, so the change was not taken into the design.

Widening the folding and load cascodes for the output swing (see below) added about 0.15 pF of drain capacitance on each output and brought the noise to 311 uV at tt and 85 C.

Attempt 2. The NMOS-cascode boosters alone were scaled to three times their current and width. The noise moved from 311.3 uV to 310.4 uV at tt and 85 C, so the boosters are a small part of it, and the change was taken out again.

Attempt 3. A 0.4 pF cap_cmim on each OTA output narrows the hold-state noise bandwidth. At 85 C the noise reads 276.0 uV at tt, 276.8 uV at ss_hot and ss_cold and 285.3 uV at ff_cold, where the loop is fastest and the kT/C term is 111 uV. Settling at ss_hot rose from 0.0015 mV to 0.091 mV against 0.39 mV. The wider output reset that the capacitors then needed (see below) moved these figures to 275.2, 276.0 and 284.4 uV in the whole run. The capacitors stay in the design, and the row stays pending at ff_cold.

At a fixed load the output noise scales with (1 + (gm_sink + gm_load)/gm_pair)/(beta C_L). With sinks at 1.33 times the tail the sinks and loads carry 520 uA a side against 120 uA in each input device, so the bracket is about 4.25, and the bandwidth that settling can still spare is nearly used up. The next step is to lower the gm/ID of the sinks and loads, using the headroom that the wider cascodes freed.

On the extracted OTA core, after the CMFB wiring was made symmetric, the noise reads 272.0 uV at tt and 85 C and 280.5 uV at ff_cold and 85 C (the whole run of 25 December 2026), so the row stays unmet by 0.5 uV. No attempt was made on the drawn core.

The attempts below ran on the schematic at 85 C, at the corners named, with ``signoff sim signoff/vesh.toml noise --corner ff_cold,tt,ss_hot,ss_cold --at temp=85 --schematic -j 4 --out build/h_noise/RUN`` (ss_hot and ss_cold read the same at 85 C). Before them the schematic read 283.7 uV at ff_cold (111.8 uV of kT/C, 260.8 uV of hold noise, of which 75.2 uV lies between 1 kHz and 1 MHz), 274.4 uV at tt and 274.9 uV at ss_hot. The design target is 248 uV on the schematic at every corner, so that the extracted core stays under 252 uV.

Attempt 4. The input pair was sized at gm/ID 20 (151.53 um in 16 fingers) and then at gm/ID 14 (48.93 um), at the same 120 uA. At gm/ID 20 the noise rose to 294.4 uV at ff_cold (kT/C 117.4 uV, low band 89.3 uV, hold 270.0 uV) and 279.1 uV at tt, because the pair's gate capacitance lowers the feedback factor and its gate leakage feeds the top plates. At gm/ID 14 it read 287.0 uV at ff_cold and 279.8 uV at tt. The pair stays at gm/ID 16.

Attempt 5. XCOP and XCON alone were doubled to 0.8 pF (23.05 um). The noise fell to 261.4 uV at ff_cold (hold 236.3 uV), 251.5 uV at tt and 251.4 uV at ss_hot, so the hold noise follows kT/C_L. The loop crossover fell from 209 to 169 MHz at ff_cold and from 141 to 113 MHz at ss_hot, and the settle error at ss_hot rose from 0.105 mV to 0.656 mV (``signoff sim signoff/vesh.toml loop settle --corner ff_cold,ss_hot --schematic``). At ss_hot the error near the read instant falls by a factor e every 1.0 ns, which is the main pole, so the output capacitance can only grow with the pair's transconductance.

Attempt 6. The sinks alone were set to 1.2 times the tail (144 uA per half, 168 uA in each cascode branch and load). The noise at ff_cold fell from 283.7 uV to 279.2 uV (hold 255.8 uV). The bracket predicts a 9 % lower hold noise power above 1 MHz and the run shows 4 %, so the sinks and loads carry less of the noise than the bracket says.

Lowering the gm/ID of the sinks and loads was not tried, because the headroom does not allow it (see "Device headroom at the low supply"). At ss_cold a sink at gm/ID 12 has a saturation voltage of 147 mV and the NMOS cascode at gm/ID 18 one of 108 to 117 mV. With the output at 0.37 V and 50 mV of margin on each, the stack has 268 mV for both saturation voltages, which these two already use.

Attempt 7. Every current of the main OTA was scaled by 1.3 at the same gm/ID, with the sinks at 1.2 times the tail (tail 312 uA, pair 156 uA, each sink half 187 uA, cascodes and loads 218 uA), and XCOP and XCON went to 23.5 um (0.83 pF). The noise read 259.7 uV at ff_cold (kT/C 113.7 uV, low band 79.6 uV, hold 233.5 uV), 247.8 uV at tt and 247.0 uV at ss_hot, with the loop crossover at ss_hot down from 141 to 133 MHz.

Attempt 8. The gain-boost boosters of attempt 7 were then placed above the loop crossover (see "Gain-boost boosters below the loop crossover"). The slow boosters had lowered the OTA's output impedance near the crossover, so the crossover at ss_hot rose to 143 MHz and the noise fell to 254.5 uV at ff_cold (hold 227.8 uV), 240.8 uV at tt and 237.2 uV at ss_hot. The settle error at ss_hot fell to 0.057 mV.

Attempt 9. The settling that attempt 8 freed went into the output capacitors, which became 26.2 um (about 1 pF), and the booster mirrors were shortened (see below). The noise reads 245.4 uV at ff_cold (kT/C 113.7 uV, low band 78.1 uV, hold 217.5 uV), 231.2 uV at tt and 227.2 uV at ss_hot and ss_cold, the loop crossover 130 MHz at ss_hot and 190 MHz at ff_cold, and the settle error at ss_hot 0.160 mV. The supply power at tt rose from 1.237 mW to 1.474 mW. The stretch row at 50 MS/s (error 8 ns after the hold edge) reads 1.05 mV at ss_hot on the schematic against 0.74 mV on the first sizes, both over its 0.39 mV, where the core as drawn read 0.218 mV. These sizes are in the design. The layout has not been redrawn for them, so the extracted figures of the noise row are still those of the old core.

The core was then redrawn at these sizes, with the PMOS-cascode boosters' tail at 32 uA (see "Gain-boost boosters below the loop crossover"). On the extracted core the noise at 85 C reads 244.7 uV at ff_cold (kT/C 113.4 uV, hold 216.9 uV), 228.6 uV at ss_hot and ss_cold and 232.5 uV at tt, in the clean-clone CI run of commit ca4d9a9. The row is met at every corner with 35 uV to spare at ff_cold, inside the design target of 252 uV. Attempt 9 is the last.

The part between 1 kHz and 1 MHz falls as 1/f squared below about 10 kHz (1.9 uV per root hertz at 1 kHz at ff_cold) and is highest at ff, so it comes from leakage current into the floating top plates rather than from flicker noise, and it grows with the gate area of the pair.

Transient start at the corners
------------------------------

The first whole ``signoff run`` stopped with "timestep too small" in the first nanoseconds at several corners (loop at ss_hot, cm_loop at ss_cold, ota_ac at ff_cold, trim at ss_cold). While the supply ramps, the sampling plates, the CMFB capacitors and the switched gates float with no DC path, and the solver loses them. The configuration now sets ``rshunt=1e12``, a 1 Tohm path from every node to ground, which gives them a DC level, adds under 1 uV of noise above 1 kHz and has a time constant of 1 s on 1 pF. The noise testbench also needed 100 ohm resistors in series with its ideal phase sources, so that a phase edge no longer charges a gate in zero time.

Power-down current without an operating point
---------------------------------------------

The trim testbench reads the supply current with EN low from an operating point at full supply. After the OTA was resized this operating point failed at tt ("Transient op failed, timestep too small"), because with the bias off most nodes hang on subthreshold leakage alone. The operating point now runs with 1 Gohm shunts and starts from gmin stepping (``noopiter``), which converges at every corner, with the planted trim fault too. The shunts' own current flows from the supply as well, so the 0.17 uA that it reads at tt is an upper bound. On the resized core the crossing ff_hot_low (ff, 1.14 V, 85 C) read 1.005 uA against the row's 1 uA. The same operating point with 1, 2 and 4 Gohm shunts read 1.005, 0.894 and 0.838 uA there, and 0.249, 0.135 and 0.077 uA at tt, so the shunts' share falls as 1/R and made up 0.23 uA of the 0.25 uA at tt. The testbench now runs the operating point with 1 Gohm and 2 Gohm shunts and extrapolates to none, which reads 0.782 uA at ff_hot_low, 0.021 uA at tt and 0.054 uA at ss_hot, the worst of the four corners (``signoff sim`` of trim, run on 26 December 2026).

Trim ratio of the sinks
-----------------------

The trim testbench read a 3.1 % error in the fixed sink's current at code 00 at tt, against 3 % allowed. The boosters hold the sinks' drains at VREFN at every code, but the NMOS reference's drain followed VBNC, which came from a diode whose current scales with the code, and fell from 0.20 V to 0.17 V at code 00. VBNC is now built as one cascode VGS above VREFN (a diode at the cascode's density with its source on VREFN, whose current a copy of the reference takes back out), so the reference's drain follows VREFN. The worst ratio error at tt fell to 1.6 % (the tail at code 00), and the sink's to 1.1 %.

Output common mode at ff_cold
-----------------------------

The startup testbench found no held sample with the output common mode within 10 mV of VCMO at ff_cold (-20 mV). The switched-capacitor CMFB sets the output common-mode error equal to VCMFB minus VBN, so every mismatch between the sinks and the tail and loads shows up there. Three errors added up. The NMOS reference (15 um in two fingers) ran 8 % under the density of the sinks' 9.7 um fingers in weak inversion, its drain sat 11 mV below the sinks' (the trim fault above), and the tail was sized from the tables at 0.3 V of drain voltage where it sits at 0.22 V, so it ran 4 % under its 240 uA. The NMOS reference is now one 9.7 um finger of a sink at 32 uA, and the tail is resized from the tables at 0.2 V.

Gain loss at the output swing
-----------------------------

The first full run read a gain loss of 4.0 dB at ss_hot and 3.1 dB at ss_cold with the outputs 0.2 V from the common mode, against 3 dB allowed. At 1.14 V and 85 C the folding cascode sat at 0.16 V of drain voltage against a saturation voltage of 0.17 V at the low output, and the load cascode at 0.18 V against 0.19 V at the high output. Both cascodes were resized from the tables at a higher gm/ID (18 for the NMOS and 16 for the PMOS cascode, at 0.15 V), and the loss at ss_hot fell to 1.5 dB. The VBNC branch of the bias generator was also cascoded like the NMOS reference branch, because its uncascoded mirror ran 7 % high at ss_hot, and the difference, flowing into VREFN, lifted the sinks' drain voltage by 19 mV.

Output reset with the output capacitors
---------------------------------------

With 0.4 pF more on each output the PH1 reset left 2.56 mV of output difference at the end of track at ss_cold, against 1 mV allowed, because its two 12 um devices have only about 0.57 V of gate drive at mid-rail there. Both devices were doubled to 24 um, and the residue fell to 0.22 mV. With the output capacitors at about 1 pF (attempt 9 of the noise) it reads 0.58 mV at ss_cold on the schematic.

OTA gain row with an undrawn bias generator
-------------------------------------------

The first run of the OTA core's own configuration failed its ota_gain row with "bias_gen has no layout yet; met on the schematic", because the open-loop testbench of the whole track-and-hold biases the core from bias_gen, which is not drawn. A row of an analog configuration counts only when every block of its testbench is extracted. The core's own testbench (bench/ota_core_ac.sp) now biases it from ideal currents into copies of the bias generator's reference devices at trim code 10, with VREFP, VCMO and VREFN as ideal fractions of VDD, and reads 78.6 dB at tt on the extracted core. The testbench of the whole track-and-hold keeps bias_gen.

Common-mode error from the CMFB wiring
--------------------------------------

The first whole run on the extracted core found no valid sample at ss_cold in the startup testbench: with a steady 0.4 V differential output, the output common mode settled 39 mV above VCMO, against 10 mV allowed, while VCMFB sat within 2 mV of VBN. The first layout coupled VCMFB to OUTN with 18.9 fF but to OUTP with 4.3 fF, RCN and RON to OUTP with 15 fF and 18 fF, and RCP to RON with 15 fF, all against 25 fF capacitor units. Such asymmetric wiring capacitance turns the differential output into a common-mode error through the CMFB capacitors, which the schematic cannot show. The CMFB switches of each side are now one cell, placed for side P and mirrored for side N, and the capacitor columns of each side are mirror images about the cell's axis, so no wire of one side runs beside the other side's wires or plates. Each P-side coupling now equals its N-side mirror within 0.1 fF, the cross couplings are under 0.05 fF, and the startup testbench finds its first valid sample at ss_cold after 372.5 ns.

Simulation time on the extracted core
-------------------------------------

The extracted core has 198 transistors, one for each drawn finger, against 70 in the schematic, and its wiring adds 470 capacitors. Each time point of the sfdr testbench took 2.2 times as long as on the schematic, and the whole run took 27 minutes for its rows alone, nine sfdr runs of 12 minutes each among them. On the extracted core at tt the sfdr figure read 88.31 dB with a 20 ps step limit (622 s), 88.41 dB with 40 ps (419 s) and 88.85 dB with 60 ps (360 s), three runs sharing the machine. The sfdr testbench now uses 60 ps. Merging the parallel fingers of the extracted netlist into multi-finger transistors cut the time per point by a further 39 %, but it raised the held-sample noise at tt and 85 C from 272.0 uV to 282.7 uV. The cause and the merge that the rows now use are given in the next entry.

Finger merge of the extracted core
----------------------------------

Magic writes one transistor for each drawn finger, and a first merge wrote each group of parallel fingers as one transistor with ``ng`` set to the count and ``w`` to the total width. That merge kept every terminal, every width and the summed junction areas and perimeters of each net, and the wiring capacitance on each net was unchanged, yet the noise rose by 10.7 uV at tt and 85 C. The cause lies in the kit's model card (sg13g2_moslv_parm.lib), which sets the outer fringe capacitance per micrometre of width to ``cfrw = 2e-16/ng`` for sg13_lv_nmos and ``1e-16/ng`` for sg13_lv_pmos. A device of ng fingers therefore carries 1/ng of the gate-to-source and gate-to-drain fringe of as many one-finger devices. The drain current and its noise do not depend on it, so a check of current noise at a fixed drain voltage shows no difference.

You can see it on one sink side, the five fingers of 9.7 um at 1 um that Magic writes against one device of 48.5 um with ng = 5 and the same summed junctions, at tt and 85 C with 160 uA, the drain at 0.35 V and 10 kohm on the drain at AC. Both carry 161.2 uA. The drain capacitance at 100 MHz reads 34.94 fF for the five fingers and 27.18 fF for the merged device, and the total noise on the drain node from 1 kHz to 1 GHz reads 1.097 mV and 1.152 mV. With the junctions set to nearly zero the two capacitances read 30.99 fF and 23.24 fF, so the whole difference of 7.75 fF is the fringe (4 x 0.2 fF/um x 9.7 um). One device of 9.7 um with m = 5, carrying a fifth of the summed junction areas and perimeters, reads 34.94 fF and 1.097 mV, exactly as the five fingers do, because ``m`` multiplies every part of the model.

python/vesh/merge.py (``make merged``) therefore writes each group of parallel fingers, which share all four nets, model, length and finger width, as one device with ``m`` set to the count and a share of the junctions on each net, swapping source and drain values for a reversed finger. It leaves alone a device whose ``as`` is zero, because the kit then computes its own junction geometry, and one whose perimeter is below its width. ``--fingers`` writes the ng form for comparison. On the current layout it writes 69 transistors in place of 198, with the same fingers and total width for every set of nets, the same junction area and perimeter on every net and the same wiring capacitance on every net.

The runs below were made with ``signoff sim`` on a copy of signoff/vesh.toml with ``extracted =`` set to each netlist, one thread per run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Flat (Magic)
     - Merged, m
     - Merged, ng
   * - noise at tt and 85 C
     - 271.96 uV
     - 271.96 uV
     - 282.68 uV
   * - noise at ff_cold and 85 C
     - 280.45 uV
     - 280.45 uV
     - 290.43 uV
   * - kT/C term at tt and 85 C
     - 105.70 uV
     - 105.70 uV
     - 105.11 uV
   * - settle error_mv at tt, ss_hot
     - 0.0739, 0.0989 mV
     - 0.0739, 0.0989 mV
     -
   * - sfdr_db at tt, ss_hot
     - 91.50, 83.11 dB
     - 91.73, 83.25 dB
     -
   * - CPU time of one sfdr run at tt
     - 389 s
     - 217 s
     -
   * - CPU time of one noise run at tt and 85 C
     - 75 s
     - 50 s
     - 54 s

The ng merge also lowers the kT/C term, because the input pair's fringe is part of the top-plate capacitance. signoff/vesh.toml now simulates the m merge. Its mismatch samples differ from those of the flat netlist, because the kit draws one mismatch value for each device and the merged netlist has fewer devices, but each merged device's mismatch has the spread of its fingers together.

On the resized core (commit 4efc916) the merge writes 69 transistors in place of 212, and the two netlists read, flat against merged: noise at 85 C 244.738 uV against 244.738 uV at ff_cold and 232.53 uV against 232.53 uV at tt, settle error at ss_hot 0.1755 mV against 0.1756 mV, settling tail at ss_hot 0.1700 mV against 0.1728 mV, and SFDR at ss_hot 80.98 dB against 80.67 dB (``signoff sim`` of noise, settle and sfdr with ``extracted =`` set to each netlist).

Step collapse in the hold-state settling transients
---------------------------------------------------

On the extracted core the settling transients of loop and noise stopped at some corners with "timestep too small" at a phase edge, on nodes PH1, PH1B, PH1E or INN, which corners depending on small changes to the testbench. Phase edges of 100 ps instead of 50 ps, a step limit of 50 ps or 25 ps instead of 100 ps, a shorter transient, gmin of 1e-10 and the trapezoidal method each cleared some of the failing cases and not others (noise at ff_cold stopped at 375 ns in most of them). Shunts of 10 Gohm from every node during the settling transient, with a 50 ps step limit, passed all six failing cases tried, with the same figures within 0.01 uV and 0.001 deg (loop at ff_cold 79.35 deg, noise at tt and 85 C 271.96 uV). loop, noise and cm_loop use both. The operating point, AC and noise analyses that follow keep the shunts they had before.

On the resized core the same transients stopped again: loop at ff_cold at 437 ns on PH1 (and, with the PMOS-cascode boosters at 32 uA, at 224 ns on the gate of a PH2 switch), and noise at ss_cold and at tt and 85 C on INP. A 40 ps step limit cleared loop but not noise, which then stopped at ff_cold on INN. The inputs carried only the junctions of the off input switches behind 50 ohm, so the hold-state fixture now puts 1 pF from each input to ground, as a source and its pad would. With it noise ran at all eight points, with the same figures within 0.002 uV, and loop keeps the 40 ps limit. The datasheet's runs at the other trim codes (``make trim-codes``) still found loop stopped on PH1 at code 00 at tt and at code 11 at ss_cold, both 12.3 ns into a cycle, where PH2 falls at the end of a hold phase. Those points are outside CI and are listed as not measured in the datasheet. The step collapse there was not cured by these changes. After VREFP moved to 0.833 of VDD (see "Device headroom at the low supply") loop stopped again at tt, 12.3 ns into a cycle on PH1, and 50 fF on each phase node made it stop at ss_cold and ff_cold instead. A deck that repeated a stopped transient with another step limit settled, but signoff voids any run whose log holds an ngspice error, so that was not kept. loop now runs its settling transient at ngspice's default reltol of 1e-3 and returns to 1e-4 for the operating point and the AC runs. It then settled at all four corners, with the phase margin within 0.005 deg of the 1e-4 runs that settled (80.306 deg at tt, 79.564 deg at ff_cold) and op_error_mv at most 0.148 mV.

Settling of the behavioural model
---------------------------------

The first behavioural model fitted its slew rate, time constant and start to the errors that the hold testbench (bench/model_hold.sp) reads 10 ns after each hold edge over eleven DC levels. At tt it stopped, because the full-scale step overshoots by about 0.19 mV at 7 ns and then creeps back by 0.07 mV, so no single time constant describes the tail. At ss_hot the output at the read instant still lags a small step (by 5.7 uV at 0.084 V) but overshoots a full-scale one (by 104 uV at 0.42 V), which a slewing-then-exponential error cannot do. The cause is the slow settling of the gain-boosted cascodes (pole-zero doublets), whose share at the read instant depends on the step. The model now takes the main pole (slew rate, time constant and start) from the step waveform, fitted on a log scale where the error exceeds 0.1 % of the step, and carries what it leaves at the read instant as a slow residue, a polynomial in the step fitted to the eleven levels. At tt the main pole is 0.132 V/ns and 0.77 ns, and the slow residue is 66 uV at full scale. The model testbench prints both (``slew_v_per_ns``, ``tau_ns``, ``slow_residue_uv``) and the worst difference from the measured levels (``settle_fit_uv``).

Planted fault of the model
--------------------------

The first planted fault for the model rows gave both sampling capacitors 12.91 um sides (0.25 pF each). At tt the model's SNDR fell from 61.5 dB only to 57.8 dB, inside the 57 dB row, so the fault would have been caught, if at all, by a fraction of a decibel at the hot corner. It was run at tt only and was not adopted. The planted fault is now tests/faults/sampling_capacitor_short.patch, which draws both capacitors 2.582 um long in place of 25.82 um (about 0.1 pF). It moves the model's SNDR to 53.3 dB at tt, 52.6 dB at ss_hot, 54.9 dB at ss_cold and 52.5 dB at ff_cold in the clean-clone CI run of commit 4d28a77, while the model still agrees with the transistors within 0.6 dB (SFDR 72.97 dB on the transistors at tt, 62.61 dB at ss_hot).

On the resized core, whose 1 pF output capacitors slow the loop further when the sampling capacitors shrink, the fault left the full-scale step 1.2 % short of its value at the read instant at ss_hot. The model refused it ("step_v does not come within 1 % of its last value over its last tenth"), so the row gave no value at that corner and the fault counted as not caught. The model fits the step's final value within 10 % of the last recorded one, so it now accepts a step within 5 % of its last value over the last tenth of the record, and test_settling_in_record checks that a step still about 4 % from its end at the read instant is read exactly. On the normal design the check passes either way and the figures do not move. From the fault run's own parameters the model's SNDR now reads 53.2 dB at tt, 52.6 dB at ss_hot, 54.9 dB at ss_cold and 52.3 dB at ff_cold, and the clean-clone CI run of commit ca4d9a9 reads the same, so the fault is caught.

Device headroom at the low supply
---------------------------------

The headroom testbench (``make headroom``, bench/headroom.sp) reads the least margin of VDS over the model's saturation voltage among every OTA device, with the outputs swept from 0.37 V to 0.77 V at ss_cold. On the first sizes it read 25 mV in the NMOS-cascode boosters' sinks, 43 mV in the loads and 48 mV in the sinks, against 50 mV required. The booster cascodes were widened to gm/ID 20, which lifts the booster sinks' drains, and the divider taps moved from 0.842 and 0.171 of VDD to 0.835 and 0.174 (XR1 to XR4 of 19, 38.6, 37.55 and 20.05 um), which gives the loads and sinks the margin that the cascodes could spare. The least margin is now 50.4 mV, in XLOADN with the outputs at the ends of the swing. At ss_hot the saturation voltages are 40 to 50 mV higher and the sinks read 0 mV of margin by this measure (-3 mV on the first sizes), while the gain loss at the swing stays at 1.5 dB, so the rule is held at ss_cold only.

With the PMOS-cascode boosters' tail at 32 uA (see "Gain-boost boosters below the loop crossover") the boosters hold YP and YN about 1.5 mV higher, and the loads' margin fell to 48.9 mV at ss_cold, with the outputs at the ends of the swing. XR1 and XR2 became 19.3 um and 38.3 um, which lowers VREFP from 0.835 to 0.833 of VDD and leaves VCMO at half of it. The least margin is now 51.2 mV, in XPCASP with the outputs at 0.77 V and 0.37 V, and the loads keep more than that.

Gain-boost boosters below the loop crossover
--------------------------------------------

On the extracted core a full-scale step rang after the hold edge with a period of about 7 ns, because every booster's unity-gain frequency lay below the hold loop's crossover (NMOS-cascode boosters 111 to 169 MHz and PMOS-cascode boosters 78 to 111 MHz against a crossover of 128 to 190 MHz). On the schematic they read 161 to 235 MHz and 93 to 129 MHz against 141 to 209 MHz. The NMOS-cascode boosters now run at 10 uA per input device (from 6 uA), and the PMOS-cascode boosters at 20 uA per input device at gm/ID 20 (from 8 uA at 18), with 26 uA sources and 6 uA cascode branches. Scaled this way their phase margin fell to 53 degrees at ff_cold, because their mirror poles stayed where they were, so the mirrors were shortened from 0.5 um to 0.3 um (PMOS) and from 1 um to 0.5 um (NMOS). Every booster now crosses at 1.56 to 2.0 times the loop crossover on the schematic, with at least 57.5 degrees, which leaves room for the 30 % that extraction takes from them. The settling-tail row (settle.tail_error_mv, at most 0.2 mV) catches a ring that the read instant misses. On the core as drawn, which still has the old boosters, the row reads 0.034 to 0.040 mV, and the ring at ss_hot is about 0.03 mV at 10 ns to 14 ns after the hold edge (``signoff sim signoff/vesh.toml settle --corner tt,ss_hot,ss_cold,ff_cold``). The replicas of XNCASP and XNCASN in the settle testbench follow the new 70.1 um cascodes, so min_branch_ua on the core as drawn overstates its branch current by about 9 %.

Drawn at these sizes (commit 5c7986f) and extracted, the PMOS-cascode boosters crossed at 179 to 250 MHz, but their phase margin fell to 49.6 degrees at ss_hot and 44.9 degrees at ff_cold, under the 45 degrees of the row at ff_cold. The NMOS-cascode boosters kept 56 to 64 degrees. The second pole of the PMOS-cascode booster is its folding node, where the booster cascode carried only 6 uA, and widening the mirror did not move it. Each change below was tried on the extracted netlist, with the schematic edited to match, through ``signoff sim`` of boost_loop and settle:

.. list-table::
   :header-rows: 1

   * - PMOS-cascode booster
     - Phase margin, ff_cold / tt / ss_hot (deg)
     - Crossover, ff_cold / ss_hot (MHz)
     - settle error at ss_hot (mV)
   * - as drawn: tail 40 uA, sources 26 uA
     - 44.9 / 47.3 / 49.6
     - 250 / 179
     - 0.153
   * - sources 32.5 uA, mirrors twice as wide
     - 51.5 / 53.6 / 55.7
     - 279 / 202
     -
   * - sources 32.5 uA
     - 51.4 / 53.3 / 55.2
     - 277 / 200
     -
   * - tail 32 uA
     - 55.6 / 57.3 / 59.2
     - 236 / 170
     - 0.176
   * - tail 28 uA
     - 60.5 / 62.1 / 63.9
     - 219 / 158
     -
   * - tail 32 uA, sources 28.6 uA
     - 57.6 / 59.2 / 61.0
     - 241 / 174
     - 0.177
   * - tail 36 uA, sources 29.9 uA
     - 53.9 / - / 57.6
     - 259 / 187
     - 0.176

Raising the sources would have taken the supply power at tt over 1.5 mW. The tail now carries 32 uA (9.36 um), which leaves 16 uA in each input device and 10 uA in each cascode branch, and lowers the supply current. The settle error at ss_hot rose from 0.153 mV to 0.176 mV with every change that cut the tail, whatever the crossover, so it is set by how fast the booster can slew the 171 um cascode gates rather than by the doublet. Both stay inside 0.2 mV.


VCMT with the trim code
-----------------------

The trim_ratio row read 2.99 % at ss_cold against 3 %, from the tail at code 11. The VCMT replica's mirror took its gate from VBN, whose current follows the trim code, so VCMT fell 47 mV from code 10 to code 11 at ss_cold and widened the tail's source-drain voltage. The mirror also carried only 24 uA at ss_cold and 26.5 uA at tt at code 10, against the 30 uA that puts the replica at the input pair's density, which left VCMT at 0.419 V at ss_cold. The replica's mirror now takes its gate from IREF ahead of the trim (9.6 um at L 4 um, 30 uA). A copy of the trim testbench that also reads VCMT, run at every corner at commit 58ef1ae, puts VCMT at 0.491 V at tt and 0.347 V at ss_cold at code 10, within 0.64 mV over the four codes at every corner, and reads trim_ratio at 0.54 % at tt and 0.99 % at ss_cold. The lower VCMT also widens the tail's source-drain voltage at code 10, which raises the tail current by about 2 % (321 uA at tt), and it lowers the top-plate switches' Ron (81 ohm at ss_cold for 32 um, against 142 ohm at 0.419 V).

Output reset in a quarter-period track
--------------------------------------

With CLK high for 25 % of the period (``signoff sim signoff/vesh.toml function --corner ss_cold --at duty=0.25``, commit 152ca26), the PH1 reset left 10.7 mV of output difference at ss_cold against 1 mV allowed, because PH1 rises about 1 ns after CLK and leaves about 5.2 ns of reset, and the 24 um pair is about 1.64 kohm at mid-rail there. The residue falls steeply with width. Copies of that run's deck with 32 um top-plate switches and the reset widths edited left 1.59 mV at 40 um, 0.66 mV at 48 um and 0.31 mV at 56 um for both devices. Both devices count: with 80 um in all, 48 um NMOS and 32 um PMOS left 2.50 mV, and 24 um NMOS and 56 um PMOS 2.29 mV. The pair is now 48 um each (0.82 kohm), and the clock generator's track-edge pull-down is twice as wide, so that PH1 rises 0.16 ns earlier at ss_cold than with the 1 um pull-down and the heavier PH1EI node. ``make track-duty`` at commit e379547 reads 0.686 mV at ss_cold and 25 % (see doc/corners.rst, "Quarter-period track").

Settling with the wider switches
--------------------------------

The 48 um reset loads each output, and the 32 um top-plate switches load TP and TN, which lowers the feedback factor. Copies of the settle testbench's deck at ss_hot on the netlists of commit 152ca26 read a settling_tail of 0.172 mV before, 0.186 mV with the top-plate switches alone, 0.190 mV with the reset alone and 0.204 mV with both, against 0.2 mV allowed. The error at the read instant is that of the main pole (a time constant of about 1.05 ns at ss_hot), so each percent of added load costs about a tenth of the error. Two changes bring it back. The clock generator's hold-edge PMOS pair is twice as wide (10 um), so that PH2 rises 16 ps earlier at ss_hot than before the change, in spite of the heavier PH1E and PH1 loads, and the PH1E driver grew from 3 and 6 um to 4 and 8 um. The replica of VCMT fed from IREF (see "VCMT with the trim code") raises the tail current. ``make track-duty`` at commit e379547 reads a settling_tail of 0.188 mV at ss_hot. A PH1E driver twice as wide moved PH2 later, because the driver's gates load the hold-edge node, and a 10 um PH2 flip-around switch read 0.209 mV, because its own junctions load the outputs.

Track bandwidth of the interleaved channels
-------------------------------------------

With 16 um top-plate switches and VCMT near 0.55 V, the first ti_bandwidth testbench read 0.256 GHz at tt and 0.134 GHz at ss_cold, because the switches had about 0.15 V of gate drive. The 32 um top-plate switches and the VCMT replica fed from IREF (see "VCMT with the trim code") bring ti_timing at commit b8d14e9 to 0.707 GHz at tt, 0.633 GHz at ss_cold and 0.777 GHz at ff_cold for the worse channel, read 109 to 171 ns after EN. At ss_hot it reads 0.595 GHz against 0.6 GHz, a time constant of 268 ps against 265 ps. The conductances of the path's devices in a copy of the testbench at ss_hot, with a mid-scale input 108.5 ns after EN and VCMT at 0.419 V, give:

.. list-table::
   :header-rows: 1

   * - Element
     - Resistance
   * - source
     - 50 ohm
   * - input switch, 28 um and its 14 um PMOS helper
     - 40.2 ohm
   * - top-plate switch, 32 um
     - 115.7 ohm
   * - shared switch, 128 um
     - 28.9 ohm

The top-plate switch has about 0.2 V of gate drive there, so each millivolt of VCMT changes it by about 0.5 %. Closing the 3 ps takes about 3 ohm less anywhere in the path: about 33 um for the top-plate switches, or VCMT about 5 mV lower at ss_hot (both estimates). The shared switch was widened to 192 um with its driver at 60 um and its first stage at 6 and 18 um. It read 0.598 GHz at ss_hot, because VCMT rose by about 7 mV in the same window and took gate drive from the top-plate switches, and the nominal timing difference read 0.55 ps at tt and 0.49 ps at ff_cold, so the change was taken out. The top-plate switches were then widened to 34 um, which costs the hold loop little: ``signoff sim signoff/vesh.toml settle ti_timing --corner ss_hot,tt --samples 0`` at commit 73e801d reads 0.611 GHz at ss_hot and 0.727 GHz at tt, with settling_tail at 0.190 mV and the settling row at 0.195 mV at ss_hot, against 0.188 and 0.193 mV with 32 um. The row is met at every corner in the whole run named in the README. Each further 2 um costs about 0.002 mV of settling_tail at ss_hot, so the switches cannot grow much more while the outputs carry their 1 pF.

Random timing difference between the interleaved channels
----------------------------------------------------------

With 16 um top-plate switches, mismatch sample 1 read -20 ps at tt. With the 32 um switches and VCMT fed from IREF, `signoff sim signoff/vesh.toml ti_timing --corner tt,ss_cold --samples 16 -j 3` at commit b8d14e9 reads a 3 sigma of 4.34 ps at tt (mean 1.40 ps, samples from -0.80 to 4.30 ps) and 5.43 ps at ss_cold (mean 1.17 ps, from -2.76 to 4.12 ps). signoff judges the mean plus and less 3 sigma, 5.73 ps at tt and 6.60 ps at ss_cold, against 4.5 ps. The spread is what the top-plate switch's threshold mismatch gives at about 0.2 V of gate drive: about 2 mV at one sigma for 32 um by 0.13 um is 1 % of its 116 ohm, about 1 ps of each side's time constant, and that spread falls with the switch's width to the power 1.5 and in proportion to its gate drive. The samples' mean, against 0.008 ps (tt) and 0.093 ps (ss_cold) on the nominal circuit, was not looked into. Not fixed yet: about 1.5 times the gate drive or 1.3 times the top-plate switch's width would bring the mean plus 3 sigma within 4.5 ps (estimates), and the switch cannot be widened without failing settling_tail.

With the top-plate switches at 34 um for the track bandwidth, the whole CI run named in the README (commit 4f5799e) reads the mean less and plus 3 sigma at -5.41 to 6.52 ps at tt (3 sigma 5.97 ps) and -6.57 to 7.62 ps at ss_cold (3 sigma 7.10 ps). Sixteen samples pin a sigma only to within about 20 % at one sigma, so the rise against the 32 um run is within what the two sets of draws can show, and the row stays pending with these figures. Attempts so far: 16 um switches (about -20 ps on one sample at tt), 32 um with VCMT fed from IREF (5.73 and 6.60 ps), 34 um (6.52 and 7.62 ps).

Read once the channels have settled, on the faster VCMT replica and divider (see "Track bandwidth read before the interleaved mode had settled"), the whole CI run of commit de7aa52 reads the mean less and plus 3 sigma at -5.22 to 5.72 ps at tt (3 sigma 5.47 ps) and -4.94 to 5.66 ps at ss_cold (3 sigma 5.30 ps). The row stays pending with these figures. The next step would be to give the top-plate switches more gate drive, for example by bootstrapping their gates as the input switches' are, which was not tried.

VCMT start-up in the interleaved mode
-------------------------------------

The VCMT replica fed from IREF was expected to settle soon after EN, but in vesh_ti it does not. Copies of the ti_timing fixture with a mid-scale input at commit 2745173 read VCMT at each falling edge of MCLK over 300 ns:

.. list-table::
   :header-rows: 1

   * - Corner
     - 58.8 ns
     - 108.8 ns
     - 283.8 ns
     - change an edge at 283.8 ns
     - ripple within a period
   * - tt
     - 0.474 V
     - 0.490 V
     - 0.5035 V
     - +0.38 mV
     - 62 mV
   * - ss_cold
     - 0.420 V
     - 0.389 V
     - 0.3658 V
     - -0.64 mV
     - 55 mV

The change falls with a time constant of about 100 ns at tt and 80 ns at ss_cold, so it would pass under 0.1 mV an edge about 420 ns after EN at tt and 450 ns at ss_cold, and VCMT would settle near 0.506 V and 0.361 V, about 15 mV over vesh_th's 0.491 V and 0.347 V (extrapolated from runs to 346 ns). The output common mode settles as slowly: in a 390 ns staircase at ss_cold it sits 181 mV over VCMO at 84 ns, 99 mV at 109 ns and 16 mV at 371 ns, and VCMT falls with it. The ripple is the largest swing of VCMT within each 12.5 ns period, and it was not split into its causes. It repeats at the MCLK rate once the channels have started, so both channels see it alike.

Each channel's aperture follows VCMT through the gate drive of its top-plate and shared switches, by about 1 ps per millivolt at tt. From 59 to 346 ns it moves by about 30 ps at tt and 75 ps at ss_cold, so a difference read between two successive edges is mostly this drift (-38.6 ps at tt and -390 ps at ss_cold in the first ti_timing, and 1.08 ps at tt and -29.7 ps at ss_cold on the current circuit with that testbench). At ss_hot that testbench read 860 ps, because channel A's second hold gave 47 mV where channel B's gave 8 mV. ti_timing now reads from each channel's fourth hold, where this does not show, and its cause was not looked into. The drift is common to both channels, so ti_timing now weighs six edges from 108.8 ns so as to cancel it up to the second order, as well as each channel's offset. The same weights on later edges of a 346 ns run read the nominal difference within 0.02 ps at tt and 0.1 ps at ss_cold. The difference of a mismatch sample moves with VCMT too, from 2.70 ps at 109 to 171 ns to about 2.9 ps after 300 ns on sample 1 at tt. Not fixed yet: a VCMT and an output common mode that settle within 100 ns of EN would let the timing be read earlier and in less CPU time.

Track bandwidth read before the interleaved mode had settled
------------------------------------------------------------

The weights above cancel a drift in the timing difference, but not in the track bandwidth or the margin, which follow VCMT's level at each edge. On commit b509544 a copy of ti_timing that reads the same figures in four windows, from 108.8, 208.8, 308.8 and 408.8 ns, was run at tt and ss_hot, and a copy that reads from 408.8 ns alone at ss_cold and ff_cold (``signoff sim`` at each corner, the testbench's own settings). The 108.8 ns figures at ss_cold and ff_cold are those of a whole CI run of the same commit. The worse channel's bandwidth read:

.. list-table::
   :header-rows: 1

   * - Corner
     - 108.8 ns
     - 208.8 ns
     - 308.8 ns
     - 408.8 ns
   * - tt
     - 0.727 GHz
     - 0.704 GHz
     - 0.696 GHz
     - 0.694 GHz
   * - ss_hot
     - 0.611 GHz
     - 0.624 GHz
     - 0.629 GHz
     - 0.631 GHz
   * - ss_cold
     - 0.650 GHz
     -
     -
     - 0.711 GHz
   * - ff_cold
     - 0.800 GHz
     -
     -
     - 0.725 GHz

So the bandwidths of the whole run named in the README before this change were read up to 10 % from their settled values, in both directions, though each was met. The margin moved by up to 2 ps and the nominal timing difference by up to 0.19 ps.

Cause. VCMT's replica ran at 30 uA behind about 10 kohm with 4 pF, a time constant near 40 ns. The top plates take charge from VCMT at each track start in proportion to the distance of the output common mode from the input's, and the switched-capacitor CMFB brings the output common mode in by about half a cycle. The CMFB's refresh charge, drawn from VCMO, held the 60 kohm divider's taps, and with them the booster references, off by tens of millivolts for over 300 ns. In a probe run of the ti_timing fixture to 500 ns at tt, VCMT 0.5 ns before each edge still rose by 0.3 mV from 408 to 458 ns.

Fix. The replica now runs at 90 uA behind 2.8 kohm and the divider at 60 uA and 20 kohm, 0.11 mW more at tt. In the same probe run VCMT then comes within about 1 mV of its final value by 183 ns, and each channel's output common mode within 1.3 mV by 258 ns. A replica three times as fast with 2 pF instead of 4 pF settled no sooner, because VCMT follows the output common mode, which the CMFB sets, and the CMFB is in the drawn core. ti_timing and ti_staircase now read from 208.8 ns. ``make ti-windows`` runs ti_timing itself with its first read edge (the parameter first) at 208.8, 308.8 and 408.8 ns. Its no-limit start-up still ends at 195 ns at most, because a run without a limit up to 295 ns stopped at tt near 290 ns with a time step too small on IREF. From 208.8 to 408.8 ns the worse bandwidth rises by 0.0009 GHz at tt, 0.0024 GHz at ss_hot, 0.0010 GHz at ss_cold and 0.0002 GHz at ff_cold, and the margin moves by at most 0.1 ps. The nominal timing difference reads -0.33 to -0.32 ps at tt, -0.028 to -0.015 ps at ss_hot, 0.023 to 0.329 ps at ss_cold and -0.226 to -0.225 ps at ff_cold, which is the testbench's resolution (see below). The reset residue at ss_cold stays unmet once settled (see "Reset residue of the quarter-period track").

ti_timing now runs at ngspice's default reltol with a truncation-error factor of 14, and ti_staircase at the defaults, because the reset residue lies near its limit. Both start up with no step limit and take a 100 ps limit from 195 ns. A start-up at loose settings followed by read edges at the defaults was tried first, with ``stop when``, ``option`` and ``resume``, but ngspice 45 keeps the tolerances in force when ``tran`` starts, through a ``resume``. The variable ``nostepsizelimit`` is read again, which is how the step limit changes at 195 ns. Looser tolerances failed on the mismatch samples. At reltol 3e-3 and a factor of 30, 5 of the 32 mismatch samples (tt samples 1 and 15, ss_cold samples 4, 6 and 15) stopped near 116 ns with a time step too small on IREF in the CI run of commit a573562, and one (tt sample 15) still did with a 100 ps limit from time zero. At the default reltol and a factor of 30, tt sample 6 stopped the same way. With a factor of 14 every one of the 34 runs at tt and ss_cold completed, with and without the step limit in the start-up (``signoff sim signoff/vesh.toml ti_timing --corner tt,ss_cold --samples 16 -j 8`` on each deck). Without it a run took 41 s of run time against 52 s, eight runs sharing the machine. Against the defaults with a 100 ps step limit, read on the four-window copy, the settings now in use read the bandwidth within 0.0013 GHz and the margin within 2.0 ps at tt and ss_cold. The nominal timing difference, though, is a difference of held values of about 1 mV taken at the ramp's 45.5 uV a picosecond, and it depends on how finely the transient steps through the instants at which the switches open. With the factor of 14, the four-window copy read it at -0.72 and 2.71 ps in the second and third windows at ss_cold (``make ti-windows``), and at the default factor a copy read -0.87 ps in the second window at ss_cold. A pulse source on a node of its own now puts a breakpoint every 50 ps for 0.3 ns from each read edge, which holds the time step short there. With it the four-window copy at the factor of 14 reads 0.018 to 0.023 ps over the last three windows at ss_cold and -0.31 to -0.30 ps at tt, against 0.002 to 0.005 ps at tt at the default factor without the breakpoints, so the testbench resolves the nominal difference to about 0.3 ps.

Reset residue of the quarter-period track
-----------------------------------------

With the 24 um output reset, ti_staircase read 2.74 mV at ss_cold. With the 48 um reset and the staircase from 108.8 ns, it reads 1.43 mV at ss_cold against 1 mV (0.359 mV at ss_hot, 0.064 mV at tt) at commit 79272ae. In a 390 ns staircase at ss_cold the residue stays between about 0.1 and 1.9 mV through three rounds of the levels while the held error stays within 0.07 mV, and it does not fall as the common mode settles. An RC of the 0.82 kohm reset would leave microvolts after 5.2 ns, so the residue is set by something else in the track phase, which has not been found. vesh_th reads 0.686 mV with a quarter-period track at ss_cold (``make track-duty``). The whole CI run named in the README, with 34 um top-plate switches, reads 1.45 mV at ss_cold. Not fixed yet, and the row stays pending with that figure.

With the faster VCMT replica and divider, and the staircase read from 208.8 ns, the residue reads 1.66 mV at ss_cold. A copy of that ti_staircase run (``signoff sim signoff/vesh.toml ti_staircase --corner ss_cold`` with the outputs, PH1, PH1E and the top plates written out) shows how channel A's output difference decays through the reset. From a held -0.35 V it falls to -149 mV 0.5 ns after PH1 rises and to -14 mV after 2.5 ns, about a 0.6 ns time constant, which is the reset's RC with the output capacitors. From there it decays by only about a third every 0.5 ns, a time constant near 1.2 ns, to -1.48 mV at the hold edge. The next two tracks of channel A, from -0.15 V and from +0.05 V, end at -1.15 mV and -0.05 mV. The top plates' difference stays within 0.2 mV of zero for the last 3 ns of each track, so the OTA has no input to follow. The slow part is therefore most likely the OTA's own output current into the 0.82 kohm reset while its gain-boosted cascodes recover from the hold, which a lower reset resistance would turn into a smaller residue. The boosters' nodes were not written out to confirm it. Widening the reset further was not tried, because its junctions load the outputs, whose settling_tail margin is 0.01 mV at ss_hot. The whole CI run of commit de7aa52 reads 1.55 mV at ss_cold, 0.325 mV at ss_hot, 0.063 mV at tt and 0.007 mV at ff_cold. Attempts so far: the reset at 24 um (2.74 mV) and at 48 um (1.43 to 1.66 mV).

Start-up error in the SFDR record
---------------------------------

The sfdr testbench read its 64 held samples from sample 12, twelve clock cycles after EN rises. Against a least-squares fit of dc and the tone's first five harmonics on the last 48 samples, the first samples of that record carried an error that alternated with the signal and fell by about 0.6 a sample: 124 uV at worst over the first eight samples at tt and 208 uV at ss_hot. At tt the largest spur (bin 31, -89.0 dBc) was the skirt of this error and not a harmonic, so the sfdr row read the start-up, and the model_agreement row compared the model's third harmonic against it.

Cause. A transistor run of 3400 ns that reads held samples 4 to 135 together with the bias nodes at each read instant (a copy of bench/sfdr.sp, ``signoff sim`` at tt and ss_hot on commit 9b3c23d, default solver) shows one slow mode in the whole bias network after start-up. The output common mode, VCMT, VCMO, VREFP, VREFN, VBN and VBNC all settle by 0.62 a cycle at tt (a time constant of about 50 ns), and the held error falls with them:

.. list-table::
   :header-rows: 1

   * - Sample
     - Output common mode
     - VCMT
     - VCMO
     - VREFN
     - VBN
   * - 4
     - +68.0 mV
     - -41.4 mV
     - +16.1 mV
     - +11.3 mV
     - -2.11 mV
   * - 8
     - +9.6 mV
     - -6.9 mV
     - +2.3 mV
     - +1.6 mV
     - -0.34 mV
   * - 12
     - +1.3 mV
     - -1.1 mV
     - +0.33 mV
     - +0.17 mV
     - -0.08 mV
   * - 16
     - +0.13 mV
     - -0.31 mV
     - +0.06 mV
     - +0.09 mV
     - +0.02 mV

Each figure is the node's distance from its value at sample 135. VCMT holds 4 pF behind the replica diode and its 8.3 kohm, about 10 kohm in all, which alone is a time constant of about 40 ns. The CMFB's refresh capacitors are charged from VCMO and VBN in every hold, so the output common-mode error of the first cycles is pumped into both, and VBN's error moves VREFN through the current of XNBS. Which of these couplings turns the common-mode error into the differential one was not isolated. A faster VCMT or divider would move the trim and noise rows, whose margins are small (trim_ratio 2.99 % against 3 % at ss_cold), so the circuit was not changed.

Fix. The record now starts at sample 20 (held samples 20 to 83, a run of 2100 ns). From the same long runs, the record's start moves its figures as follows:

.. list-table::
   :header-rows: 1

   * - First sample
     - tt: start-up residue, SFDR, spur
     - ss_hot: start-up residue, SFDR, spur
   * - 12
     - 124.1 uV, 89.01 dB, bin 31
     - 208.0 uV, 81.30 dB, bin 23
   * - 16
     - 39.6 uV, 99.27 dB, bin 23
     - 71.0 uV, 85.27 dB, bin 23
   * - 20
     - 15.5 uV, 96.61 dB, bin 23
     - 8.8 uV, 84.00 dB, bin 23
   * - 24
     - 15.2 uV, 96.73 dB, bin 23
     - 13.0 uV, 84.01 dB, bin 23
   * - 28
     - 11.1 uV, 96.38 dB, bin 23
     - 20.4 uV, 83.61 dB, bin 23

With four and eight more start-up cycles than the record now has, the largest spur (the third harmonic, bin 23) moves by at most 0.23 dB at tt and 0.39 dB at ss_hot. Spurs below -97 dBc move by up to 3 dB from one window to another, in the steady state too, because the transient's own numerical error is about 4 uV rms at tt and 7 uV rms at ss_hot outside the first five harmonics. The same error sets the start-up residue of a stationary record, which reads up to 15.5 uV at tt and up to 26.3 uV at ss_hot over windows that start between samples 20 and 72. With the record at sample 20, reltol 1e-4, a 60 ps step limit and KLU, the residue read 5.3 uV at tt but 24.5 uV at ss_hot and 29.0 uV at ss_cold, each set by one sample, with 7 to 8 uV rms left in the last 48 samples. At ss_cold reltol 3e-5 read 5.2 uV (1.2 uV rms) in 232 s of CPU time against 190 s, and reltol 3e-5 with a 100 ps step limit read 5.7 uV in 193 s, so the sfdr testbench now runs at reltol 3e-5 with a 100 ps step limit and KLU.

On that deck the sfdr testbench reads 94.29 dB and a start-up residue of 2.6 uV at tt, 83.57 dB and 9.1 uV at ss_hot, 90.23 dB and 5.7 uV at ss_cold and 100.1 dB and 0.8 uV at ff_cold, the largest spur being the third harmonic at every corner (``signoff sim signoff/vesh.toml sfdr`` at each corner on the change that starts the record at sample 20, ss_cold on a copy of the same deck). The five mismatch samples at tt read 90.38 to 95.17 dB and 1.2 to 3.7 uV (``signoff sim signoff/vesh.toml sfdr --corner tt --samples 5``, 207 s of CPU time a run).

The sfdr testbench now prints this start-up residue (startup_residue_uv, from python/vesh/spectrum.py through bench/spectrum_post.py), and the project rows sfdr_startup_residue and sfdr_startup_residue_mismatch hold it to 20 uV at every corner and on every mismatch sample. The model testbench runs the same deck for its transistor record.

With the faster VCMT replica and divider (see "Track bandwidth read before the interleaved mode had settled"), the start-up error of the held output shrinks to about 0.3 of itself each cycle at tt and 0.4 at ss_hot, against 0.62 before. Two 3400 ns copies of bench/sfdr.sp that read held samples 4 to 135 at reltol 3e-5 (``signoff sim`` at tt and ss_hot) give a start-up residue of 14.4 uV at tt and 41.1 uV at ss_hot for a record from sample 6, but 2.5 uV and 5.8 uV for a record from sample 8. Records from sample 8 to sample 20 differ in SFDR by no more than 0.05 dB at either corner, and the largest spur is the third harmonic (bin 23) in each. The record now starts at sample 8 (held samples 8 to 71, a run of 1800 ns), which cuts one sfdr run at tt from 174 s to 150 s of CPU time. With this deck, ``signoff sim signoff/vesh.toml sfdr`` reads 90.19 dB and 2.48 uV at tt, 81.57 dB and 5.75 uV at ss_hot, 87.03 dB and 2.92 uV at ss_cold and 93.45 dB and 0.62 uV at ff_cold, and the five mismatch samples at tt (``--samples 5``) read 90.28 to 90.67 dB and 1.03 to 3.66 uV. A start-up at reltol 1e-4 that switches to 3e-5 with ``stop``, ``option`` and ``resume`` was also tried, but ngspice copies the options into the transient when ``tran`` starts. That run stayed at 1e-4 throughout and doubled the steady-state numerical error (2.3 uV rms against 1.2 uV at tt), so the record keeps reltol 3e-5 from time zero.

Model agreement on a stationary record
--------------------------------------

With the record stationary, the transistors' largest spur at tt is the third harmonic at -96.4 dBc, while the model's is at -91.2 dBc, so model_agreement reads 5.13 dB at tt against 3 dB (``signoff sim signoff/vesh.toml model --corner tt`` with the record from sample 20, reltol 1e-4 and KLU). Before, the model's third harmonic happened to lie within 2.23 dB of the start-up skirt.

In the model the third harmonic comes from the input switch's R_on(v) in the track phase. The track phase alone reads -92.2 dBc, and with R_on held at its mean the model's third harmonic falls below -130 dBc. As phasors against the fundamental, the transistors' third harmonic is 14.8 ppm at 130 degrees, the model's track part 24.4 ppm at 89 degrees and its settling part 11.9 ppm at 180 degrees. The model's settling part plus half of its track part comes to -95.5 dBc at 134 degrees, close to the transistors, so the model's track distortion reads about 6 dB high. A switch run read in the seventh track phase instead of the third moved R_on by 0.3 ohm at every level and left its shape, so the bootstrap capacitors' charging is not the cause. On the sfdr deck as it now stands (reltol 3e-5, 100 ps) the transistors read 94.29 dB at tt, 3.04 dB from the model's 91.25 dB, so the row still fails there. The cause of that difference was not found.

The quarter-period track then lowered VCMT by about 50 mV at tt and widened the top-plate switches (see "VCMT with the trim code" and "Settling with the wider switches"), which raised the transistors' third harmonic. On the merged circuit (``signoff sim signoff/vesh.toml model sfdr --corner tt`` at commit 254fb96, and ``model --corner ss_hot,ss_cold,ff_cold`` on the same netlists with the KLU changes of commit c2a84c8) the largest spur is the third harmonic at every corner, in the transistors and in the model alike, and model_agreement reads 0.62 dB at tt (90.24 dB against 90.86 dB), 0.56 dB at ss_hot, 0.92 dB at ss_cold and 1.74 dB at ff_cold. The row is met and no longer pending. Its margin at tt rests on a harmonic that the model was seen to overstate by about 6 dB on the earlier circuit, so it can move again with the next change to the switches.

CI cost
-------

CI must end within 350 yardsticks of CPU time with the interleaved mode's testbenches, and should end near 300, so that a 2-core machine finishes well inside its limit. A yardstick is the CPU time of one fixed single-threaded ngspice transient on the kit's devices (a 61-stage ring oscillator), run alone on a quiet machine in the same session, 22.0 s on the machine of the runs below. The clean-clone run of commit ca4d9a9 took 95 CPU minutes on the machine that built it, about 260 yardsticks here. A planted fault reruns its row's testbench at every corner of that row, so a fault must name a row of a short testbench.

Each testbench below was run alone at tt with ``/usr/bin/time signoff sim signoff/vesh.toml BENCH --corner tt --samples 0 -j 1`` on two cores of a machine shared with other work, at most two runs at a time, before (commit 9b3c23d) and after the changes of this section. The trim fault was run on a copy of the project with its patch. CPU time is user plus system time, and it varies by about 10 % from run to run on this machine.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs in CI
     - CPU before
     - CPU after
     - Figures before, after
   * - sfdr
     - 4 corners, 5 mismatch samples
     - 169.7 s
     - 188.9 s
     - sfdr_db 89.01, 94.29 dB; start-up residue 124.1, 2.6 uV
   * - sfdr at ss_hot
     -
     - 151.3 s
     - 183.7 s
     - sfdr_db 81.30, 83.57 dB; start-up residue 208.0, 9.1 uV
   * - model
     - 4 corners
     - 282.6 s
     - about 302 s (from the sfdr deck's increase)
     - sndr_db 62.74, 62.74 dB
   * - model_sndr (new)
     - tt
     -
     - 129.5 s
     - sndr_db 62.74 dB
   * - sampling-capacitor fault
     - model at 4 corners, then model_sndr at tt
     - 4 runs of about 283 s
     - 126.7 s
     - model SNDR 53.22 dB at tt under the fault
   * - startup
     - 4 corners
     - 112.4 s (ss_cold 116.7 s)
     - 61.7 s (ss_cold 74.4 s)
     - valid_ns 247.5, 247.5 ns (ss_cold 422.5, 422.5 ns); iref_headroom_v 1.164, 1.164 V (ss_cold 1.100, 1.100 V)
   * - trim
     - 4 corners
     - 82.6 s
     - 82.6 s
     - unchanged
   * - trim fault
     - trim at 4 corners, then at tt
     - 338.5 s over the 4 corners
     - 83.0 s
     - trim_ratio 25.96 % at tt under the fault

The other testbenches are unchanged: function 29.5 s, settle 30.0 s, settle50 37.4 s, power 25.7 s (tt only), offset 16.0 s (10 mismatch samples), ota_ac 20.8 s, loop 32.6 s, cm_loop 52.8 s, boost_loop 22.4 s and noise 75.8 s.

The sampling-capacitor fault named the locked row sndr_model, so it reran the whole model testbench, with its 64-sample transistor run, at every corner. It now names the project row model_sndr, held at 57 dB at tt on the testbench model_sndr, which makes the same block runs and prints the same model figures without the transistor run. The block runs (hold, noise, switch and caps) cost about 130 s against about 170 s for the transistor run, so a row at every corner would have saved only about 40 s a corner. The fault is therefore judged at tt alone, where it was judged at every corner before, while the locked row sndr_model still judges the model's SNDR at every corner on the model testbench.

The trim fault was expected to cost 2.3 times the trim testbench. On this machine the faulted run took 83.0, 80.2, 94.6 and 80.7 s at tt, ss_hot, ss_cold and ff_cold against 82.6, 76.7, 84.2 and 87.6 s for the clean one, and its transient and its two operating points with EN low took 79.1, 0.18 and 0.17 s at tt, as the clean ones do. No crawling transient or slow operating point was found, so the fault already costs what the trim testbench costs, and it still names trim_ratio at every corner. At tt it reads 25.96 %, against the row's 2.5 %.

The start-up testbench runs to 750 ns instead of 1200 ns, with KLU. The worst start-up reads 422.5 ns at ss_cold. A start-up counts only when the last five held samples of the run (samples 25 to 29) are within bounds, so one later than 547.5 ns after EN reads 1e6 ns and fails the row, never passes it.

KLU was first used in the sfdr and startup decks. The sfdr record on KLU at tt took 157.5 s against 169.7 s and read 88.71 dB against 89.01 dB, and 80.69 dB against 81.30 dB at ss_hot. The function, settle, settle50, power, offset and trim testbenches and the model's hold run use it too. Run together at tt (``signoff sim signoff/vesh.toml function settle settle50 power offset trim --corner tt --samples 0 -j 2``, commit c2a84c8 and the same without KLU) the six took 179.6 s of CPU time against 209.6 s, with every figure the same to the digits printed, and model_sndr read 62.751 dB with it as without. No deck that runs .noise uses it, nor do the small-signal testbenches, whose transient and AC analyses share one deck.

Counting every run of every testbench and fault, with each testbench's tt time standing for the corners that were not measured, the whole of signoff/vesh.toml without the interleaved testbenches comes to about 6280 s (286 yardsticks) before and about 5480 s (249 yardsticks) after, 13 % less, before the further KLU decks. The model fault saves about 880 s with the model_sndr run counted, and the start-up testbench about 190 s. The SFDR record, which now starts at sample 20 and runs at reltol 3e-5 (see "Start-up error in the SFDR record"), adds about 21 s to each of its 13 transistor runs, about 270 s in all (the sfdr runs at ss_cold and ff_cold took 194.1 s and 191.7 s after). The cut of a third was not reached with these changes alone.

With the interleaved testbenches in, the first clean-clone run (``/usr/bin/time`` over ``bash .ci/run`` with an empty HOME, commit 73e801d) took 1206 s on 8 cores and 8243 s of CPU time, 365 yardsticks against a yardstick of 22.6 s read just before it, over the 350 allowed. Most of it went to ti_timing (36 runs, about 1990 s of run time), sfdr (nine runs, 1940 s) and model (four runs, 1110 s). Three more cuts followed, each checked against that run's figures at the corners named. The start-up, function, settle50, power and offset transients run with a 100 ps step limit in place of 50 ps. The start-up figure reads the same at every corner, the held staircase error moves by at most 0.002 mV and the power by 0.01 uW, and the start-up run takes about 47 s under full load in place of 107 s. The settle testbench keeps its 50 ps, because its settling_tail row has 0.01 mV of margin at ss_hot, and loop, cm_loop and noise keep theirs, because their settling transients stopped with larger step limits on the extracted core. The small-signal testbenches (ota_ac, loop, cm_loop, boost_loop) run with KLU, which moved no phase margin by more than 0.006 deg and no gain by more than 0.0002 dB at tt, ss_cold, ss_hot and ff_cold. The row noise_operating_point is judged at 85 C, where the noise row reads the same run, so the four noise runs at the corners' own temperatures, which fed that row alone, are no longer made.


CPU time of the interleaved testbenches
---------------------------------------

The first interleaved testbenches cost about 5,900 CPU s in a whole signoff run (125 s a ti_timing run at tt, 29 s for each EN case of ti_order, 48 s for ti_bandwidth and 103 s for ti_staircase), against about 2,000 s allowed. ti_timing ran two transients, one for each ramp sign, at reltol 1e-4 with a 20 ps step limit. It now runs one, with its ramp signs alternating over six edges, and also reads the track bandwidth, so ti_bandwidth is gone and the 32 mismatch samples run one testbench. ti_order runs both EN cases in one transient, so the planted fault reruns one case a corner. All three run at the default reltol with KLU, and the staircase with a 100 ps step limit. The timing difference moves by under 0.08 ps at every corner when ti_timing's 50 ps step limit is halved, but it read 0.35 ps at ss_cold and 0.58 ps at ff_cold with 70 ps, so the limit stays at 50 ps. The staircase starts 25 ns later than before, because at 83.8 ns the output common mode at ss_cold was still 0.18 V high and the first held level was 3.9 mV off. Run alone at tt, ti_timing takes 54.8 CPU s, ti_order 21.1 s and ti_staircase 54.9 s (commit 79272ae), about 2,360 s in a whole run with the 32 samples and the planted fault's four reruns of ti_order. Not fixed yet: the remaining 360 s over 2,000 s would follow from a VCMT that settles sooner (see "VCMT start-up in the interleaved mode"), which would let ti_timing read its edges from about 60 ns and end near 130 ns.

Step limit of the settling transients
-------------------------------------

The settling transients of ota_ac, loop, cm_loop, boost_loop and noise ran with their 40 to 100 ps step limit from time zero, although the limit is only needed near the end, where the operating point is read. Each now runs with ``set nostepsizelimit`` and no tmax until 100 ns before its end, then stops, unsets the variable and resumes, so the deck's own limit, given as the time step, holds for the last 100 ns. The tolerances are the same in both phases, because ngspice 45 does not pass options set between ``stop`` and ``resume`` to the resumed run. At tt the five transients take 3772 to 6622 timepoints in place of 11743 to 14859, and the five testbenches' CPU time falls from 168 s to 75 s (commit 5062935). Runs of ``signoff sim signoff/vesh.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold -j 3 --samples 0`` for each testbench before and after show every figure within 0.05 mV, 0.0005 dB, 0.001 deg and 0.001 uV of its earlier value. The crossings of bench/blocks.toml and loop at trim codes 00, 01 and 11 moved as little.

With the faster VCMT replica and divider, the model testbench's noise run at 27 C, on the former noise deck, stopped with a time step too small on PH1 at 212.5 ns at tt. A 40 ps step limit or reltol 3e-5 stopped it too, at 224.55 and 124.55 ns. With the step limit only in the last 100 ns, ``signoff sim signoff/vesh.toml model_sndr --corner tt,ss_hot,ss_cold,ff_cold`` completes at every corner and reads sndr_db from 61.9 to 63.9 dB.

Tolerances of the model's block runs
------------------------------------

The model's hold and switch testbenches now start up at loose tolerances and read at their own. The hold testbench runs at reltol 1e-3 and a truncation-error factor of 30 up to 370 ns, before the first level's track phase. Each switch level runs at reltol 1e-4 up to 37.5 ns, so the hold phase that charges the bootstrap capacitors before the read stays at reltol 1e-5. Options changed at a ``stop`` reach the resumed run only when the transient is a ``.tran`` card started with ``run``, because a ``tran`` command keeps the options it started with. At the four corners the change cut Newton iterations by 14 % in the hold testbench and 17 % in the switch testbench (``signoff sim signoff/vesh.toml model_sndr`` at each corner before and after, and hand runs of the two decks with ``rusage``). Every model parameter stayed within its numerical noise except top_ohm at tt, which moved by 0.005 ohm, and the model's 64-sample SFDR moved by at most 0.007 dB. A start at reltol 1e-3 in the switch testbench was not taken, because it moved VCMT at the read by 21 uV and the top-plate switch's resistance by 0.02 ohm at tt.

Final CI cost
-------------

The whole ``bash .ci/run`` of commit 4f5799e, on a clean clone with an empty HOME and nothing else running, took 1126 s on 8 cores and 7661 s of CPU time, and the same run of commit 99912f3 took 1205 s and 8196 s, with every figure the same, so the CPU time of one commit moves by about 7 % from run to run. The yardstick read between 18.9 and 26.1 s in that session (median 21.0 s), so those runs cost about 365 and 396 yardsticks, over the 350 allowed. The largest parts were ti_timing (36 runs, about 1990 s of run time), sfdr (nine runs, about 1940 s) and model (four runs, about 1110 s).

The cuts since then are, with what each took out of the run of commit b509544 made at the start of the next session (7830 s of CPU time, with about four other simulations sharing the machine at times):

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Run time before
     - Run time after
     - Change
   * - ti_timing
     - 36
     - 2478 s
     - 1439 s
     - read from 208.8 ns on the faster bias, to 281.6 ns, no step limit in the start-up, a truncation-error factor of 14 and breakpoints at the read edges
   * - sfdr
     - 9
     - 2144 s
     - 1473 s
     - record from the eighth held sample, 1800 ns
   * - ota_ac, loop, cm_loop, boost_loop, noise
     - 20
     - 693 s
     - 308 s
     - step limit in the last 100 ns only
   * - ti_order
     - 4
     - 130 s
     - 45 s
     - loose tolerances, the planted fault's four runs alike
   * - trim
     - 4
     - 373 s
     - 289 s
     - EN at 20 ns, the planted fault's four runs alike
   * - model
     - 4
     - about 1110 s
     - 852 s
     - the sfdr deck's shorter record, the model's hold and switch runs at loose tolerances in the start-up

The whole ``bash .ci/run`` of commit de7aa52 then took 904 s on 8 cores and 6036 s of CPU time (6010 + 27 s). The yardstick read 17.9 and 18.1 s just before the run and 18.8 and 18.7 s just after, so the run cost about 328 yardsticks (321 to 337 over the four readings), within the 350 allowed and above the 300 aimed at. The run of commit b4fb12b, whose ti_timing takes its first read edge as a parameter and reads every figure the same, took 906 s and 6038 s, with the yardstick at 19.5 and 20.2 s before and 18.1 and 17.7 s after, about 320 yardsticks (299 to 341). A run of commit a573562 before it, in which 5 of the 32 ti_timing mismatch samples stopped early (see "Track bandwidth read before the interleaved mode had settled"), took 803 s and 5324 s of CPU time. The runs of commits 2ba1231 and d0569cc, which change documents alone, took 1057 s and 7112 s, and 1004 s and 6767 s, with the yardstick at 20.9 and 21.8 s between them and 18.2 and 19.3 s after the second, about 338 yardsticks for the second (310 to 372). Further cuts would come from the sfdr record, whose nine runs at reltol 3e-5 are now the largest part, and from the model testbench, which reruns that record at each corner.

Two notes of that run remain. With KLU, the operating point at zero supply that the sfdr and trim testbenches start from converges only by ngspice's transient fallback, where it converged directly without KLU. The trim figures read the same with and without KLU at tt (0.53215 % and 0.019594 against 0.019595 uA), and the sfdr figures moved by 0.3 dB at tt and 0.6 dB at ss_hot when KLU was first used. Starting both transients from a defined state (``uic``) would remove the notes, which was not done.
