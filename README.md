# vesh

vesh is a 10-bit, 40 MS/s fully differential track-and-hold on IHP SG13G2 (1.2 V core devices), built to sit in front of the ADC of an optical-link receiver. It tracks a 0.8 Vpp differential input from the transimpedance amplifier while CLK is high and holds it on OUTP and OUTN, at a 0.6 V common mode, from the falling edge of CLK until the next rising edge. Every block is at transistor level on the PDK's devices, resistors and capacitors.

```
           PH1
 INP ───────/ ────┬─ XP ─┤├─ TP ──────────┐  ┌──────────┐
                  │     Cs+               └──┤-        +├──┬───── OUTP
                  │                          │ ota_core │  │
                  │                       ┌──┤+        -├──┼──┬── OUTN
 INN ───────/ ────┼─┬─ XN ─┤├─ TN ────────┘  └──────────┘  │  │
           PH1    │ │     Cs-                              │  │
                  │ └──────────── / PH2 ───────────────────┼──┘
                  └────────────── / PH2 ───────────────────┘

 TP, TN to VCMT on PH1E           OUTP to OUTN on PH1 (reset)
 CLK, EN ──> clock_gen ──> PH1, PH1E, PH2
 IREF, TRIM1:0, EN ──> bias_gen ──> OTA bias, booster references, VCMT, VCMO
```

In track (PH1 high) the bootstrapped input switches connect INP and INN to the bottom plates XP and XN, PH1E holds the top plates TP and TN at VCMT, and the reset switch shorts OUTP to OUTN. PH1E falls first and fixes the sampled charge with a switch whose gate drive does not depend on the signal. After a non-overlap gap PH2 connects each bottom plate to its own output (flip-around), and the OTA drives the held value onto the ADC's load. The OTA is a gain-boosted folded cascode with a PMOS input pair and a switched-capacitor CMFB acting on half of the NMOS sinks.

Two of these channels make the interleaved top cell vesh_ti, which holds at 80 MS/s on alternate falling edges of an 80 MHz master clock (see Interleaved mode):

```
 MCLK, EN ──> ti_clock ──┬── CLKA, ENA ──> clock_gen A ──> PH1, PH1E, PH2 of A
                         ├── CLKB, ENB ──> clock_gen B ──> PH1, PH1E, PH2 of B
                         └── CHA (channel that held last)

 INP, INN ──┬──> switched_core A ──> OUTAP, OUTAN
            └──> switched_core B ──> OUTBP, OUTBN

 top-plate switches of A and B ── TPS, TNS ── sample_switch (on while MCLK is high) ── VCMT
 IREF, TRIM1:0, EN ──> bias_gen, one for both channels ──> OTA bias, VCMT, VCMO
```

In vesh_th the far ends of the top-plate switches (TPS, TNS) are tied to VCMT. In vesh_ti they meet at the shared sample switch, which opens on every falling edge of MCLK before the tracking channel's PH1E falls, so one edge and one pair of devices fix the sampled charge of both channels.

## Results

Every figure below comes from the extracted OTA core, with the rest of the circuit from its schematic, in the whole `signoff run signoff/vesh.toml` of 26 December 2026 that `bash .ci/run` made on a clean clone of commit b4fb12b with an empty HOME. A run of commit de7aa52, before ti_timing took its first read edge as a parameter, read every figure the same. The model's rows come from the behavioural model, parameterised at each corner from block runs on the same extracted core. The OTA core is simulated from the capacitance-only netlist that signoff extracts from build/gds/ota_core.gds, with its parallel fingers merged (see Layout). The corners are tt (1.20 V, 27 C), ss_hot (1.14 V, 85 C), ss_cold (1.14 V, -20 C) and ff_cold (1.26 V, -20 C), and the worst column gives the worst corner's figure. The verdict of that run is SIGNOFF PASS for signoff/ota_core.toml and SIGNOFF OPEN for signoff/vesh.toml. Every row of the specification is met at every corner, and the two rows left open are rows of the interleaved mode that signoff/pending lists (see Interleaved mode).

| Row | Figure | Limit | tt | Worst | Status |
|---|---|---|---|---|---|
| function_tt, function | held staircase error at 40 MS/s | 1.56 mV | 0.078 mV | 0.374 mV (ss_hot) | met |
| settling | error 10 ns after the hold edge | 0.39 mV | 0.032 mV | 0.197 mV (ss_hot) | met |
| ota_gain | OTA DC gain | 60 dB min | 78.3 dB | 73.2 dB (ss_hot) | met |
| phase_margin | hold-state loop | 60 deg min | 80.4 deg | 79.7 deg (ff_cold) | met |
| cm_phase_margin | common-mode loop, worse of hold and track | 45 deg min | 76.5 deg | 73.8 deg (ss_hot) | met |
| boost_phase_margin | worst gain-boost loop | 45 deg min | 57.1 deg | 55.3 deg (ff_cold) | met |
| sfdr | 0.8 Vpp at 18.125 MHz, 64 samples | 63 dB min | 90.2 dB | 81.6 dB (ss_hot) | met |
| sfdr_mismatch | as sfdr, 5 mismatch samples at tt | 63 dB min | 90.3 dB (worst sample) | | met |
| noise | held sample at 85 C, estimate from .noise plus kT/C | 280 uV | 231.8 uV | 244.3 uV (ff_cold) | met |
| sndr_model | SNDR over 4096 samples on the model, noise on | 57 dB min | 62.8 dB | 61.9 dB (ss_hot) | met, model |
| model_agreement | 64-sample SFDR, model (noise off) against transistors | 3 dB | 0.21 dB | 1.91 dB (ss_cold) | met, model |
| power | supply power at 40 MS/s | 2 mW | 1.60 mW | | met |
| startup | EN rising to the first valid sample | 1000 ns | 222.5 ns | 422.5 ns (ss_cold) | met |
| offset (stretch) | untrimmed offset, 3 sigma of 10 samples at tt | none | 6.7 mV | | reported |
| sfdr_stretch (stretch) | SFDR at tt | 70 dB min | 90.2 dB | | met |
| settling_50msps (stretch) | error 8 ns after the hold edge at 50 MS/s | 0.39 mV | 0.257 mV | 1.24 mV (ss_hot) | not met, stretch |

The noise at ff_cold and 85 C splits into 114.0 uV of kT/C and 216.1 uV of hold noise, of which 70.6 uV lies between 1 kHz and 1 MHz, and at tt and 85 C into 107.3 uV and 205.5 uV. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figures are an estimate from `.noise` in the hold state plus kT/C. The stretch row at 50 MS/s is a goal beyond the specification, which the output capacitors added for noise put out of reach at ss_hot.

In every row the largest spur of the SFDR record is the third harmonic, for the transistors and for the model. The record starts at the eighth held sample, once the bias network has settled from start-up, and the project row sfdr_startup_residue holds the error of its first eight samples, against a fit of the tone and its harmonics on the last 48, to 20 uV (doc/failures.rst, "Start-up error in the SFDR record").

The project adds rows of its own for the findings of the design review and for the trim and power-down functions.

| Row | Figure | Limit | tt | Worst |
|---|---|---|---|---|
| ota_ac, loop, cm_loop, boost_loop and noise operating point | AC operating point against the settled transient (noise at 85 C) | 5 mV | 0.25 mV | 0.36 mV (ss_hot) |
| gain_drop_at_swing | OTA gain loss with the outputs 0.2 V from the common mode | 3 dB | 0.98 dB | 1.68 dB (ss_hot) |
| reset_residue | output difference left by the PH1 reset | 1 mV | 0.0001 mV | 0.033 mV (ss_cold) |
| cascode_branch_current | least folding-cascode current during a full-scale hold edge | 10 uA min | 50.2 uA | 37.0 uA (ss_cold) |
| settling_tail | largest error from 10 ns after the hold edge to the end of the hold | 0.2 mV | 0.031 mV | 0.193 mV (ss_hot) |
| iref_pin_headroom | VDD less the IREF pin's peak while EN is low | 0 V min | 1.17 V | 1.10 V (ss_cold) |
| trim_ratio | worst error of tail, sink and load currents against their code ratios | 2.5 % | 0.38 % | 0.81 % (ss_cold) |
| disabled_current | supply current with EN low, extrapolated to no testbench shunts | 1 uA | 0.025 uA | 0.067 uA (ss_hot) |
| sfdr_startup_residue | error of the SFDR record's first eight samples against the fit | 20 uV | 2.5 uV | 5.8 uV (ss_hot) |
| sfdr_startup_residue_mismatch | as above, 5 mismatch samples at tt | 20 uV | 3.7 uV (worst sample) | |
| model_sndr | sndr_model from the block runs alone, tt only | 57 dB min | 62.8 dB | |

Since the whole run of commit 4f5799e, the VCMT replica in bias_gen runs at 90 uA behind 2.8 kohm in place of 30 uA behind 8.3 kohm, and the reference divider at 60 uA and 20 kohm in place of 20 uA and 60 kohm, so that VCMT and the output common mode settle within about 200 ns of EN (doc/failures.rst, "Track bandwidth read before the interleaved mode had settled"). That costs 0.11 mW at tt (1.49 to 1.60 mW). It shortened the start-up at ss_cold from 447.5 to 422.5 ns and lets the SFDR record start at the eighth held sample, and it moved the held staircase error at ss_hot from 0.276 to 0.374 mV, settling at ss_hot from 0.195 to 0.197 mV, settling_tail from 0.190 to 0.193 mV, the SFDR at ss_hot from 81.7 to 81.6 dB and trim_ratio from 0.98 to 0.81 %. model_agreement now reads worst at ss_cold, 1.91 dB against 1.90 dB at ff_cold before.

The figures that moved most since the signed-off run of commit ca4d9a9 were moved by the quarter-period track that the interleaved mode needs: the output reset went from 24 to 48 um, the top-plate switches from 16 to 34 um, the clock generator's edges were made faster and VCMT's replica is fed from IREF ahead of the trim (doc/failures.rst, "VCMT with the trim code", "Output reset in a quarter-period track" and "Settling with the wider switches"). Settling at ss_hot went from 0.175 to 0.195 mV and settling_tail from 0.172 to 0.190 mV, against the design's own targets of 0.2 mV. The reset residue fell from 0.522 to 0.038 mV and trim_ratio from 2.99 % to 0.98 %. The SFDR rose at ss_hot (81.3 to 81.7 dB) and tt (89.0 to 90.7 dB), and the start-up at ss_cold went from 422.5 to 447.5 ns. With CLK high for only 25 % of the period, `make track-duty` reads the reset residue at 0.686 mV at ss_cold (doc/corners.rst, "Quarter-period track").

Before those changes, bias_gen moved out of switched_core into the top cells and the sampler's top-plate switches were given their own far-end ports, with no change to the circuit. A whole `signoff run signoff/vesh.toml` of that commit (9b3c23d) read the same typical and worst-corner figure in every row of the tables above, to the digits printed, as the signed-off run of ca4d9a9, the mismatch rows included, and passed.

Three planted circuit faults are caught in the same run. tests/faults/trim0_gate_on_trim1.patch drives the TRIM0 branch's switch from TRIM1, and trim_ratio reads 23.9 to 24.5 % at every corner. tests/faults/sampling_capacitor_short.patch draws both sampling capacitors 2.582 um long in place of 25.82 um, and model_sndr reads 53.0 dB at tt (see Behavioural model). tests/faults/channel_b_unsynchronised_enable.patch releases channel B's clock generator from the EN pin, and ti_channel_order reads 0 at every corner. The OTA core's own configuration reads ota_gain at 78.3 dB at tt and 72.8 dB at ss_hot (worst) on the same extraction, with an ideal bias, in the same CI run.

CI costs CPU time counted in yardsticks, the CPU seconds of one fixed single-threaded ngspice transient of a ring oscillator on the kit's devices, run alone in the same session, because CPU time differs by more than two times between machines of one kind. The budget is 350 yardsticks, with 300 as the aim. The whole `bash .ci/run` of commit d0569cc took 1004 s (16.7 minutes) on 8 cores and 6767 s of CPU time (6734 + 33 s by `/usr/bin/time` over `bash .ci/run` in a fresh clone with an empty HOME, nothing else running). The yardstick read 20.9 and 21.8 s just before the run and 18.2 and 19.3 s just after it (mean 20.05 s), so the run cost about 338 yardsticks, between 310 and 372 over the four readings. The run of commit b4fb12b before it took 906 s and 6038 s, with the yardstick at 19.5, 20.2, 18.1 and 17.7 s, about 320 yardsticks. That meets the budget of 350 by the mean reading, though not by the fastest, and misses the aim of 300. A run of commit b509544 earlier in the same session took 7830 s of CPU time with the yardstick at 19.9 s, about 393 yardsticks, while other simulations shared the machine. On a 2-core machine that CPU time alone comes to about 56 minutes. The largest parts are sfdr (nine runs, about 1470 s of run time), ti_timing (36 runs, about 1440 s) and the model testbench (four runs, about 850 s, with two simulations at a time). doc/failures.rst, "CI cost" and "Final CI cost", gives the cuts and what each testbench costs.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V, ground |
| INP, INN | input | 0.8 Vpp differential full scale, common mode 0.6 V, 100 ohm differential source |
| OUTP, OUTN | output | held sample, common mode VCMO (VDD/2) at a 0.6 V input common mode, each loaded by 0.5 pF |
| CLK | input | 40 MHz, 50 % duty, 50 ps edges, high tracks, the falling edge holds |
| EN | input | high enables; low shunts IREF to VSS, turns every bias current and the VCMO divider off and holds the clocks in track |
| IREF | input | 50 uA reference current into the pin |
| TRIM1, TRIM0 | input | static OTA bias trim, 75 % (00), 87.5 % (01), 100 % (10) and 112.5 % (11) |

## Cells

| Cell | File | Contents |
|---|---|---|
| vesh_th | netlist/vesh_th.spice | top level, wiring only: clock generator, switched core and bias generator, with TPS and TNS tied to VCMT |
| switched_core | netlist/switched_core.spice | wiring of the switches, sampler and OTA core, with the bias nodes and the top-plate switches' far ends (TPS, TNS) as ports, shared by vesh_th, vesh_ti and the small-signal testbenches |
| bootstrap_switch | netlist/bootstrap_switch.spice | bootstrapped NMOS switch, used on PH1 at the inputs and on PH2 for the flip-around |
| sampler | netlist/sampler.spice | Cs+ and Cs- (cap_cmim, PLUS on the top plate), PH1E top-plate switches, PH1 output reset |
| ota_core | netlist/ota_core.spice, layout/ota_core.tcl | gain-boosted folded-cascode OTA with four boosters and its switched-capacitor CMFB, drawn |
| bias_gen | netlist/bias_gen.spice | cascode bias from IREF, trim, booster references, VCMT replica, VCMO divider, power-down |
| clock_gen | netlist/clock_gen.spice | non-overlapping two-phase clock with early PH1E |
| vesh_ti | netlist/vesh_ti.spice | interleaved top level, wiring only: two clock generators and switched cores, one bias generator, ti_clock and sample_switch |
| ti_clock | netlist/ti_clock.spice | EN synchroniser, divide-by-two and the channel clocks, from the kit's standard cells |
| sample_switch | netlist/sample_switch.spice | shared NMOS switches from TPS and TNS to VCMT and their driver from MCLK |

The OTA's widths come from gm/ID tables of the PDK models. `make sizes` sweeps both core devices in ngspice (`python3 -m vesh.gmid`), then turns the plan in sizing/ota_plan.toml into sizing/ota_sizes.csv (`python3 -m vesh.size`). Each OTA device in netlist/ota_core.spice carries the same gm/ID, ID/W, L, W and current in its comment.

## Interleaved mode

vesh_ti runs two channels from one input, one bias generator and one master clock (MCLK, 80 MHz). Each channel is a switched core with its own clock generator, and the channels hold on alternate falling edges of MCLK, channel A first after EN rises, for 80 MS/s in all. Each channel tracks for a quarter of its 25 ns period, while MCLK is high, and holds for 18.75 ns. Its outputs are valid from 10 ns after its hold edge until its next track starts.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | as vesh_th |
| INP, INN | input | shared by both channels, 100 ohm differential source |
| MCLK | input | 80 MHz, 50 % duty, 50 ps edges, each falling edge is a hold edge of channel A and channel B in turn |
| OUTAP, OUTAN, OUTBP, OUTBN | output | each channel's held sample, 0.5 pF a side |
| CHA | output | high from channel A's hold edge until channel B's, so it names the channel that held last |
| EN | input | low powers both channels down; after it rises, channel A holds first, on a falling edge of MCLK |
| IREF, TRIM1, TRIM0 | input | as vesh_th, shared |

The sampling instant of both channels is set by one pair of shared switches (sample_switch). The top-plate switches of both channels end on TPS and TNS, and a 128 um NMOS switch on each side joins these nodes to VCMT while MCLK is high. A two-inverter driver opens them about 70 ps after each falling edge of MCLK at tt, about 170 ps before the tracking channel's PH1E falls, so the charge on that channel's top plates is fixed by the same devices and the same edge for both channels.

ti_clock is built from the kit's standard cells (sg13g2_dfrbp_1, sg13g2_and2_2, sg13g2_and2_1, sg13g2_inv_1), which signoff takes from the kit's netlist, so the project holds no copy of them. Two flip-flops on the rising edge of MCLK synchronise EN, and EN low clears every flip-flop at once. A flip-flop toggling on the falling edge of MCLK makes QA and QB, and the channel clocks are CLKA = MCLK and QA and CLKB = MCLK and QB. The synchronised enable releases the divider while MCLK is high. A flip-flop on CLKA releases channel A's clock generator while CLKA is high, and one on CLKB, whose data is channel A's enable, releases channel B's one MCLK period later. A clock generator enabled while its clock is high makes no edge, so every hold edge is a falling edge of MCLK. The first A hold comes three falling edges after the first rising edge of MCLK that sees EN high. Each channel's first hold after EN charges its bootstrap capacitors, so its first sample is not valid.

The interleaved testbenches use bench/ti_fixture.inc (sources, loads and vesh_ti as xdut) and start from zero supply with `uic`:

| Testbench | What it runs | Figures |
|---|---|---|
| ti_timing | one transient to 281.6 ns with a differential ramp of 45.5 mV/ns at six hold edges from 208.8 ns (A, B, A, B, A, B, signs + + - - + +), read on the held outputs 10 ns after each edge and across Cs (XP less TP, differential) 0.2 ns before it. The start-up runs with no step limit, the read edges with 100 ps, at a truncation-error factor of 14 and with breakpoints every 50 ps for 0.3 ns from each read edge | margin_ps, aperture_a_ps, aperture_b_ps, skew_ps, skew_abs_ps, bw_a_ghz, bw_b_ghz, bw_ghz |
| ti_order | one transient to 141 ns in which EN rises while MCLK is low, falls after three hold edges and rises again while MCLK is high, at loose tolerances (reltol 3e-3, truncation-error factor 30), because only the order of the hold edges is read | order_ok and the hold times |
| ti_staircase | eight levels over full scale at 80 MS/s, alternating between the channels, from 208.8 ns | error_a_mv, error_b_mv, reset_residue_mv, power_mw |

The margin is taken at the crossing of VCMT plus the tracking channel's top-plate threshold (read from the device 0.5 ns before the edge) by both the shared gate and PH1E. Both are NMOS switches with their sources at VCMT, so each opens as its gate passes that level. A channel's aperture delay is the time from the falling edge of MCLK to the instant whose input it holds, with the held output's gain taken as one, which it is within the OTA's finite-gain error. It is about -150 ps, because the voltage across Cs lags the input by the track time constant (about 225 ps at tt) and the shared switch opens about 70 ps after the edge. Each ramp crosses zero 0.13 ns before its edge, so the held values stay within about 1 mV and a gain difference between the channels reads as almost no timing difference. The timing difference (skew_ps, A less B) weighs the six held values with 1/8, -3/8, -1/2, 1/2, 3/8 and -1/8, which cancels each channel's offset and any drift common to both channels up to the second order. The track bandwidth is 1/(2 pi tau), with tau each channel's lag of the voltage across Cs behind the source, over the slope. The lag of a ramp through the path is the sum of its time constants, so it reads a little lower than a 20 % to 80 % step would (0.704 GHz here against 0.718 GHz from the former step testbench at tt, on an earlier circuit).

Both testbenches read once the channels have settled. The output common mode, which the switched-capacitor CMFB brings in by about half a cycle, and VCMT, which follows it, settle within about 200 ns of EN, and the track bandwidth follows VCMT through the gate drive of the top-plate switches. `make ti-windows` runs ti_timing with its first read edge (the parameter first) at 208.8, 308.8 and 408.8 ns. From 208.8 to 408.8 ns the worse channel's bandwidth rises by at most 0.0024 GHz (ss_hot) and the margin moves by at most 0.1 ps. Before the VCMT replica and the divider were made faster, the figures were read from 108.8 ns and the bandwidth sat up to 10 % from its settled value (doc/failures.rst, "Track bandwidth read before the interleaved mode had settled").

The figures below come from the whole CI run named under Results (commit b4fb12b), with the OTA core extracted and the rest from its schematic.

| Row | Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| ti_sample_margin | shared switch opening to the tracking channel's PH1E fall | 50 ps min | 168.5 ps | 238.2 ps | 234.7 ps | 122.8 ps | met |
| ti_sample_margin_mismatch | as above, least of 16 samples | 50 ps min | 163.2 ps | | 226.9 ps | | met |
| ti_skew | channel timing difference, nominal | 0.5 ps | 0.333 ps | 0.020 ps | 0.023 ps | 0.226 ps | met |
| ti_skew_mismatch | mean less and plus 3 sigma over 16 samples | 4.5 ps | -5.22 to 5.72 ps | | -4.94 to 5.66 ps | | not met, pending |
| ti_track_bandwidth | worse channel, across Cs | 0.6 GHz min | 0.704 GHz | 0.638 GHz | 0.722 GHz | 0.741 GHz | met |
| ti_track_bandwidth_mismatch | as above, least of 16 samples | 0.6 GHz min | 0.692 GHz | | 0.713 GHz | | met |
| ti_channel_order | EN rising with MCLK low, then with MCLK high | 1 | 1 | 1 | 1 | 1 | met |
| ti_function_a, ti_function_b | staircase error at 80 MS/s | 1.56 mV | 0.074, 0.067 mV | 0.282, 0.267 mV | 0.089, 0.068 mV | 0.042, 0.050 mV | met |
| ti_reset_residue | end of each quarter-period track | 1 mV | 0.063 mV | 0.325 mV | 1.55 mV | 0.007 mV | not met at ss_cold, pending |
| ti_power (stretch) | supply power at 80 MS/s | 2.2 mW | 2.88 mW | | | | not met, stretch |

Two rows are not met, and signoff/pending lists them with their figures. The timing difference between the channels spreads by 5.47 ps (tt) and 5.30 ps (ss_cold) at 3 sigma, against 4.5 ps in all, because the top-plate switches have only about 0.2 V of gate drive at VCMT and turn their threshold mismatch into a mismatch of the track time constant. The reset residue at the end of the quarter-period track reads 1.55 mV at ss_cold. Its reset first follows the RC of the reset switch and the output capacitors, and then a slower tail of about 1.2 ns that is most likely the OTA's own output current while its gain-boosted cascodes recover from the hold. doc/failures.rst gives both, with the attempts made. The track bandwidth is met with 34 um top-plate switches, 0.638 GHz at ss_hot, where VCMT leaves the switches the least drive. The samples at tt and ss_cold share their seeds, so their statistics are not independent. The nominal timing difference is a difference of held values of about 1 mV, and the testbench resolves it to about 0.3 ps (doc/failures.rst, "Track bandwidth read before the interleaved mode had settled"). The supply power of vesh_ti, 2.88 mW at tt, is over the plan's 2.2 mW because of the shared switches' driver, the second clock generator and the faster VCMT replica and divider. It is stated and gates nothing.

A whole signoff run runs ti_timing 36 times (four corners and 16 samples each at tt and ss_cold), ti_order and ti_staircase four times each, and ti_order again at the four corners under the planted fault. In the CI run above one ti_timing run took about 40 s, one ti_order run 11 s and one ti_staircase run 59 s of run time, about 1,770 s of the whole, against about 2,600 s in the former run to 181.6 ns.

## Layout

The OTA core is drawn by layout/ota_core.tcl, a Magic script that places the PDK's device generators and wires them with straight Metal3 and Metal4 straps. `make layout` writes build/gds/ota_core.gds (102.64 x 131.73 um (13,521 um²)), and `make layout-plot` draws doc/ota_core_layout.png. The table at the top of the script holds every device's finger width, length and finger count in the order of the netlist, and every place is worked out from it. doc/layout.rst describes the floorplan, the matching and the extracted couplings.

![OTA core layout](doc/ota_core_layout.png)

The input pair is a two-row common centroid (ABBA over BAAB) with a shorted dummy at each end of each row, in its own well on TAIL. The sinks, the NMOS and PMOS cascodes and the loads are interdigitated between the two sides, and the tail is split at both ends of the load row. Each of these rows, turned about its own centre, maps side P onto side N, with its devices, its gate lines and the lines over it, so that both sides couple alike to the supplies and bias lines. The NMOS-cascode and PMOS-cascode boosters are two cells, each placed for side P and mirrored for side N. The CMFB switches and capacitor columns of side P are mirrored for side N about the cell's axis, so no wire of one side runs beside the other side's, and the sense and refresh units of each side share one centre. Every port and every inner net of the schematic is labelled in the top cell, because the testbenches probe, tie and inject at inner nets by name.

`signoff run signoff/ota_core.toml` checks the core alone: DRC, LVS, extraction, the ota_gain row at the four corners on the extracted netlist (bench/ota_core_ac.sp, biased from ideal currents into copies of the bias generator's references), and a planted layout fault, tests/faults/pair_drain_on_one_side.patch, which wires the INP units of the pair to the wrong folding node and which LVS catches. `make rules` runs the project's own latch-up (LU.b) and wide-metal spacing checks (python/vesh/rules.py) on the GDS. They measure the layout and do not replace the kit's DRC.

signoff/vesh.toml simulates the core from build/merged/ota_core.spice, which `make merged` builds and `make test` builds before signoff. `signoff extract` writes the netlist that Magic extracts, with one transistor for each drawn finger, to build/extracted/ota_core.spice, and python/vesh/merge.py then writes each group of parallel fingers as one transistor with `m` set to the count. The merged netlist reads the same figures as Magic's in about 40 % less time. A merge into `ng` fingers would not, because the kit divides the outer fringe capacitance by `ng` (doc/failures.rst, "Finger merge of the extracted core").

`make couplings` extracts the core if needed, lists the extracted couplings and sets those of each P net against its N twin's. YP and YN couple to VDD with 28.07 fF and 28.12 fF, GPP and GPN to VDD with 9.18 fF and 9.14 fF, and XP and XN to VBN with 5.96 fF each. The two input lines couple to each other with 3.8 fF.

## Behavioural model

python/vesh/model.py is a sampled-data model of the track-and-hold whose functions follow its equations. Each side tracks through the source, the input switch and the top-plate switch onto Cs, as dv/dt = (v_in - v)/tau(v_in) with tau(v) = (R_s + R_on(v))(C_s + C_b(v)) + R_top C_s, integrated over the track window. kT/C adds noise of variance 2kT/(beta C_s). In hold the output solves v = v_os + v_s G(v), where G is the hold gain as a function of the output voltage (finite gain and its compression, with the PH1E injection folded in). The output then slews and settles with one main pole to the read instant 10 ns after the hold edge, and the slow settling of the gain-boosted cascodes is carried as a residue that depends on the step. The hold noise from `.noise` is added last.

Every parameter comes from block runs that the model testbench (bench/model_bench.py, the bench named model in signoff/vesh.toml) makes at the corner being judged, through signoff's models and netlists, so the OTA core is its extracted layout:

| Run | Deck | Parameters |
|---|---|---|
| switch | bench/model_switch.sp | input switch R_on at nine levels, track window, VCMT |
| caps | bench/model_caps.sp | C_s and the bottom-plate load C_b at nine levels, top-plate switch R_top |
| hold | bench/model_hold.sp | settled and read-instant output at eleven DC levels with 50 ns holds, full-scale step waveform |
| noise | bench/noise.sp at the corner's temperature | whole top-plate capacitance, hold noise from `.noise` |
| transistors | bench/sfdr.sp | the 64 held samples that the model is judged against |

The testbench writes the parameters to model_parameters.toml in its run folder, then prints the model's 4096-sample SNDR with noise on (sndr_db, from a fixed seed) and the absolute difference between the model's 64-sample SFDR, with noise off, and the transistors' (sfdr_agreement_db), with the figures behind them. It writes no cache and reads no other testbench's result, and it exits non-zero when any run fails. tests/test_model.py checks each equation against a known answer, and tests/test_characterise.py checks how the runs are read.

A planted fault, tests/faults/sampling_capacitor_short.patch, draws both sampling capacitors 2.582 um long in place of 25.82 um. The model's SNDR then falls below 57 dB at every corner, while the model still follows the transistors. The fault is judged on the project's row model_sndr, which holds the same 57 dB at tt on the testbench model_sndr (`bench/model_bench.py --blocks-only`). That testbench makes the same block runs and prints the same model figures as model, without the transistor run, so the fault reruns no transistor record. The fault is judged at tt alone, where it was judged at every corner before, because a model_sndr row at every corner would repeat the model testbench's block runs at each corner for about 40 s of CPU time saved a corner. At tt it reads 62.74 dB on the design and 53.22 dB under the fault, in 129 s and 127 s of CPU time against 283 s for the model testbench (`signoff sim signoff/vesh.toml model_sndr --corner tt` on the commit that adds the row, and on a copy of it with the fault's patch).

## Set-up

You need ngspice with the PDK's OSDI models (PDK_ROOT pointing at the ihp-sg13g2 kit), Magic, GNU make, Python 3.11 with the klayout module and `signoff`, the sign-off command of this machine. The project's sign-off is `signoff run`; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in signoff/pending with its reason.

```
python3 -m pip install numpy scipy matplotlib pytest klayout
make test
```

`make test` builds the gm/ID tables from source, runs the Python tests, draws the OTA core, runs the own layout rule checks on it, extracts it and merges its parallel fingers (`make merged`), and runs `signoff run` on each configuration in signoff/ (signoff/ota_core.toml for the core alone, signoff/vesh.toml for the track-and-hold). `bash .ci/run` does the same after installing what it needs. `make` runs every testbench of the rows at typical (tt) side by side, without the mismatch samples (`--samples 0`), and prints their figures. The sfdr run is the longest of them and sets its time. The model testbench is left out because it repeats that run; `signoff sim signoff/vesh.toml model --corner tt` runs it. `make plots` redraws the datasheet's plots from fresh runs. While you work on one block, run one testbench at one corner:

```
signoff sim signoff/vesh.toml settle --corner tt
```

`make switch` and `make clock` run the bootstrap switch and clock generator testbenches at every corner, `make headroom` prints the least margin of VDS over the saturation voltage among the OTA devices at ss_cold with the outputs swept over 0.37 to 0.77 V (on the schematic, because extraction renumbers the devices), `make psrr` reads the supply rejection of the held output on five mismatch samples at tt and at every corner, `make crossings` runs each block's shortest testbench at the corner crossings of doc/corners.rst, which CI does not run, `make track-duty` runs the function and settle testbenches with CLK high for a quarter and for half of the period at every corner (doc/corners.rst, "Quarter-period track"), and `make ti-windows` runs ti_timing with its read edges 100 and 200 ns later at every corner, to show that its figures have settled (see Interleaved mode).

## Documents

- doc/layout.rst: the OTA core's floorplan, matching and extracted couplings
- doc/design_review.rst: the findings of the plan's reviews, each with the test or run that covers it
- doc/failures.rst: design failures found so far, with cause and fix
- doc/corners.rst: the corner crossings outside CI and their results
- doc/datasheet.rst: the datasheet, for the designer who integrates vesh
