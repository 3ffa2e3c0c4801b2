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

The first sfdr run at tt, with reltol 1e-5, abstol 1e-13, vntol 1e-7 and a 20 ps step limit, took 455 s of CPU time, over the 6 minutes allowed for it. With reltol 1e-4 and the same step limit it took 291 s and gave 91.6 dB against 90.6 dB, which is within the accuracy that a 63 dB limit needs. Dropping the step limit made the run slower (547 s), so it stays.

Held-sample noise above 280 uV
------------------------------

The noise testbench reads 384 uV at tt and 85 C against the limit of 280 uV, with 105 uV of kT/C and 369 uV of hold noise (``signoff sim signoff/vesh.toml noise --corner tt``). A breakdown of the output noise at 30 MHz gave 42 % from the devices of the two NMOS-cascode boosters, 21 % from the loads, 16 % from the input pair, 16 % from the sinks and 4 % from the CMFB sinks. The boosters' input devices run at 6 uA, so their noise voltage at the folding node, times the sink's output conductance, rivals the input pair's noise current.

Attempt 1. The NMOS-cascode boosters were scaled to three times their current and width and 0.4 pF of cap_cmim was added on each output. The booster loop then crossed at 632 MHz with 38.8 degrees, so 60 fF of cap_cmim was added on each booster output, which restored 59.9 degrees at 307 MHz. Before that capacitor was added the noise read 313 uV (295 uV of hold noise) at tt and 85 C, and settling at ss_hot was 0.027 mV. The transient start of the loop and noise testbenches then stopped with "timestep too small" at tt, so the change was not taken into the design. The row stays pending.
