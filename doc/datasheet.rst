vesh track-and-hold
===================

vesh is a 10-bit, 40 MS/s fully differential track-and-hold on IHP SG13G2 for the input of your ADC. It uses 1.2 V core devices, tracks a 0.8 Vpp differential input while CLK is high and holds the sample on OUTP and OUTN, at a common mode of VDD/2, from the falling edge of CLK until the next rising edge. Sampling is bottom-plate on two 1 pF capacitors, and a flip-around amplifier drives the held value onto your converter's load with unity gain.

Block diagram
-------------

::

              PH1                 Cs+
   INP ───────/ ─────┬─ XP ──────┤├────── TP ───┐    ┌──────────────┐
                     │                          └────┤ -          + ├──┬───── OUTP
                     │                               │   ota_core   │  │
                     │                          ┌────┤ +          - ├──┼──┬── OUTN
   INN ───────/ ─────┼─┬─ XN ────┤├────── TN ───┘    └──────────────┘  │  │
              PH1    │ │          Cs-                                  │  │
                     │ └───────────────── / PH2 ───────────────────────┼──┘
                     └─────────────────── / PH2 ───────────────────────┘

   PH1 and PH2 switches       bootstrapped NMOS
   Cs+ and Cs-                1 pF cap_cmim, bottom-plate sampling
   TP, TN                     to VCMT on PH1E, which opens first and sets the sampling instant
   OUTP, OUTN                 shorted on PH1 (reset)
   ota_core                   folded cascode, gain-boosted cascodes, switched-capacitor CMFB

   CLK, EN ───────────> clock_gen ──> PH1E, PH1, PH2 (non-overlapping)
   IREF, TRIM1:0, EN ─> bias_gen ───> cascode bias, booster references, VCMT (replica), VCMO

The input switches and the PH2 flip-around switches are gate-bootstrapped NMOS devices. The sampling capacitors Cs+ and Cs- are cap_cmim devices of 1.00 pF at typical, with the PLUS plate on the top plate (TP, TN). The OTA is a folded cascode with a PMOS input pair, gain-boosted NMOS and PMOS cascodes and a switched-capacitor common-mode feedback, with about 1 pF (1.03 pF at typical) on each output inside the core. The bias generator derives every OTA current from IREF through cascoded mirrors, sets VCMT from a replica of the input pair, fed from IREF ahead of the trim so that VCMT does not move with TRIM1:0, and VCMO from a divider at VDD/2. The clock generator makes the early phase PH1E, which opens the top-plate switches first, and the non-overlapping phases PH1 and PH2.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 46 30

   * - Name
     - Direction
     - Description
     - Level
   * - VDD
     - supply
     - core supply
     - 1.14 to 1.26 V
   * - VSS
     - supply
     - ground
     - 0 V
   * - INP, INN
     - input
     - differential input, from a 100 ohm differential source
     - 0.8 Vpp differential full scale, common mode 0.6 V
   * - OUTP, OUTN
     - output
     - held sample, zero differential in track
     - VCMO (VDD/2) at an input common mode of 0.6 V, and 0.2 V a side at full scale, 0.5 pF load a side
   * - CLK
     - input
     - sample clock, high tracks, the falling edge holds
     - CMOS, 0 to VDD, 40 MHz, 50 % duty, 50 ps edges
   * - EN
     - input
     - enable, low powers the block down
     - CMOS, static
   * - IREF
     - input
     - reference current into the pin
     - 50 uA
   * - TRIM1, TRIM0
     - input
     - OTA bias trim, code 10 unless you need another
     - CMOS, static

Clocking and the hold edge
--------------------------

While CLK is high, PH1 and PH1E are high. The input switches connect INP and INN to the bottom plates, the top plates sit at VCMT and the reset switch shorts OUTP to OUTN, so your converter sees zero difference during track. The hold edge is the falling edge of CLK. PH1E falls first and sets the sampling instant, because the charge on the top plates is fixed once their switches open, by a gate drive that does not depend on the signal. PH1 then opens the input switches, and after a non-overlap gap PH2 connects each bottom plate to its own output. The outputs are valid 10 ns after the hold edge and stay valid until CLK rises, so at 40 MS/s with a 50 % duty you have 2.5 ns in which to sample them. On the rising edge PH2 falls first, then PH1E and PH1 rise.

The table gives the phase timing from the clock testbench (bench/clock.sp, clock generator from its schematic with the real switch loads), measured at 50 % of VDD by ``make clock`` at commit e379547 on the schematic, because the testbench contains no OTA core. It loads the clock generator with the 32 um top-plate switches and the 48 um output reset.

.. list-table::
   :header-rows: 1

   * - Interval
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - CLK falling to PH1E falling (sampling instant)
     - 0.138 ns
     - 0.187 ns
     - 0.181 ns
     - 0.104 ns
   * - PH1E falling to PH1 falling
     - 0.164 ns
     - 0.230 ns
     - 0.224 ns
     - 0.121 ns
   * - PH1 falling to PH2 rising (non-overlap)
     - 0.234 ns
     - 0.325 ns
     - 0.319 ns
     - 0.170 ns
   * - CLK falling to PH2 rising
     - 0.536 ns
     - 0.741 ns
     - 0.723 ns
     - 0.396 ns
   * - PH2 falling to PH1E rising (non-overlap)
     - 0.275 ns
     - 0.382 ns
     - 0.368 ns
     - 0.204 ns
   * - PH2 falling to PH1 rising
     - 0.458 ns
     - 0.633 ns
     - 0.612 ns
     - 0.340 ns
   * - clock generator supply current
     - 61.4 uA
     - 56.9 uA
     - 56.9 uA
     - 66.4 uA

Normal operation
----------------

Hold EN high, drive 50 uA into IREF, set TRIM1:0 to 10 and run CLK at 40 MHz. Drive INP and INN from a 100 ohm differential source at a common mode of 0.6 V, and read OUTP and OUTN between 10 ns after each falling edge of CLK and the next rising edge. Every figure below is specified for a load of 0.5 pF cap_cmim on each output (18.2 um by 18.2 um), which stands for your converter's DAC. The flip-around stage has unity gain, so the held differential output equals the sampled differential input less the offset.

At an input common mode of 0.6 V the output common mode is VCMO, at VDD/2, so at 1.14 V the outputs swing from 0.37 V to 0.77 V at full scale.

The input common mode may lie anywhere from 0.425 V to 0.95 V. Over that range the full-scale step error 10 ns after the hold edge stays within 0.39 mV and the held staircase error within 1.56 mV at all four corners (bench/input_cm.sp, ``make input-cm``, run on 26 December 2026 at commit 4ca1421, with the OTA core extracted and the rest schematic). The held output common mode moves with the input common mode. At 0.425 V and at 0.95 V it is more than 10 mV from VCMO at every corner, so the start-up rule below is not met there. The low edge lies between 0.40 V and 0.425 V and is set by settling at ss_hot (0.43 mV at 0.40 V). No high edge was found up to 0.95 V, the last value swept, but keep each input within the supply: at 0.95 V the positive peak of a full-scale input is 1.15 V. The OTA's input common mode in hold moves by about -0.75 V per volt of input common mode, from 0.65 V at 0.40 V to 0.35 V at 0.80 V at tt.

Your driver sees the sampled capacitance and a kick at each track edge, when the bottom plates, still at the last held sample, connect to the inputs. The table comes from bench/kickback.sp (``make kickback``, run on 26 December 2026 at commit 4ca1421, with the OTA core extracted and the rest schematic) with the 100 ohm differential source at DC and the previous sample at the opposite full scale. The sampled capacitance is the charge drawn through each 50 ohm over one track phase, less that of a track phase after a sample at the same level, divided by the change in the bottom plate's starting voltage. Times are counted from CLK rising through VDD/2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kick at INP, INN
     - Kick, differential
     - Kick, common mode
     - Back within 0.39 mV
     - Sampled capacitance a side
   * - tt
     - 70.1 mV, 71.1 mV
     - 131.7 mV
     - 32.8 mV
     - 3.28 ns
     - 1.07 pF
   * - ss_hot
     - 60.4 mV, 61.6 mV
     - 114.4 mV
     - 24.0 mV
     - 3.85 ns
     - 1.17 pF
   * - ss_cold
     - 66.9 mV, 67.8 mV
     - 123.8 mV
     - 25.0 mV
     - 3.66 ns
     - 1.17 pF
   * - ff_cold
     - 77.8 mV, 78.7 mV
     - 151.0 mV
     - 42.6 mV
     - 2.88 ns
     - 0.97 pF

The untrimmed offset at the held output is the 3-sigma spread of 10 mismatch samples at tt. Their mean is -0.09 mV and their standard deviation 2.06 mV, so the band runs from -6.27 mV to +6.09 mV (3 sigma of 6.18 mV). TRIM does not remove it, so calibrate it out in your converter.

Enable, trim and start-up
-------------------------

EN low shunts IREF to VSS, turns off every bias current and the VCMO divider, and holds the clock generator in track. With CLK held static the supply current is then at most 0.067 uA at the four corners (ss_hot), extrapolated to no testbench shunts. Fast transistors at 85 C, which those corners leave out, leak over ten times as much (doc/corners.rst, "Corner crossings"). While EN is low the current from your reference flows to VSS, and the IREF pin stays at least 1.10 V below VDD (ss_cold).

TRIM1:0 scales the OTA's tail, sink and load currents together, to 75 % (00), 87.5 % (01), 100 % (10) and 112.5 % (11). The currents follow their code's ratio to code 10 within 0.98 % at every corner (ss_cold, against the trim_ratio row's 3 %), by ``signoff sim signoff/vesh.toml trim --corner tt,ss_hot,ss_cold,ff_cold -j 2`` at commit e379547. With the faster VCMT replica and reference divider, the CI run named under Electrical characteristics reads them within 0.81 % (ss_cold) against the row's 2.5 %. VCMT does not follow the code. A copy of the trim testbench that also reads VCMT, run at every corner at commit 58ef1ae (the same bias generator), finds it within 0.64 mV over the four codes, at 0.491 V at tt and 0.347 V at ss_cold. Every row below is measured at code 10, and only code 10 is guaranteed for every row. The other codes were run for the settle, sfdr, ota_ac, loop, power and startup testbenches at all four corners (``make trim-codes``, run on 26 December 2026 at commit 4ca1421, with the OTA core extracted and the rest schematic), and the table shows each row at its worst corner.

Codes 00 and 01 miss the settling row at ss_hot, and code 11 meets each of those rows wherever it was measured. The run does not repeat settle, sfdr, loop and startup at code 10, so the figures marked CI in that column come from the signed-off CI run at commit ca4d9a9, before the quarter-period track changes, whose VREFP tap lies 0.2 % lower than in the run of the other codes, and the power at code 10 comes from ``make power-corners`` (see Power). The phase margins at codes 00, 01 and 11 come instead from the loop testbench alone on the circuit of commit e379547, at every corner (``signoff sim signoff/vesh.toml loop --corner tt,ss_hot,ss_cold,ff_cold --at trim1=0 --at trim0=0,1 --samples 0 -j 2``, and the same with ``--at trim1=1 --at trim0=1``). Every run of that testbench settled but the one at code 01 and ss_hot, whose settling transient stopped with a timestep too small on PH1B at a PH1E falling edge (249.55 ns), so the phase margin of code 01 is the worst of the other three corners (ff_cold). Every other figure of the table at codes 00, 01 and 11 comes from the earlier run of ``make trim-codes`` at commit 4ca1421, on the earlier circuit, whose top-plate switches were 16 um, whose output reset was 24 um and whose VCMT fell with the code. The function, settle50, cm_loop, boost_loop, noise and offset testbenches were not run at other codes, so the noise row, which is met at code 10, is not known there.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - 00
     - 01
     - 10
     - 11
   * - settling (0.39 mV max)
     - 1.06 mV
     - 0.42 mV
     - 0.175 mV (CI)
     - 0.076 mV
   * - cascode_branch_current (10 uA min)
     - 23.5 uA
     - 30.6 uA
     - 37.7 uA (CI)
     - 44.4 uA
   * - sfdr (63 dB min)
     - 65.0 dB
     - 73.4 dB
     - 81.3 dB (CI)
     - 85.4 dB
   * - sfdr_mismatch, worst of 5 samples at tt (63 dB min)
     - 72.9 dB
     - 82.0 dB
     - 89.1 dB
     - 90.7 dB
   * - sfdr_stretch at tt (70 dB min)
     - 74.4 dB
     - 82.6 dB
     - 89.1 dB
     - 91.4 dB
   * - ota_gain (60 dB min)
     - 75.5 dB
     - 74.3 dB
     - 73.0 dB
     - 71.7 dB
   * - gain_drop_at_swing (3 dB max)
     - 1.38 dB
     - 1.51 dB
     - 1.64 dB
     - 1.77 dB
   * - phase_margin (60 deg min)
     - 79.8 deg
     - 79.8 deg
     - 79.6 deg (CI)
     - 79.6 deg
   * - power at tt (2 mW max)
     - 1.14 mW
     - 1.31 mW
     - 1.47 mW
     - 1.64 mW
   * - startup (1000 ns max)
     - 347.5 ns
     - 372.5 ns
     - 422.5 ns (CI)
     - 472.5 ns

Code 00 is the weakest: at ss_hot its settling error reaches 1.06 mV and its SFDR falls to 65.0 dB.

Keep CLK running while EN rises, because the common-mode feedback settles through its switched capacitors. At an input common mode of 0.6 V, the first held sample after which every sample stays within 2 LSB and within 10 mV of VCMO comes 222.5 ns after EN rises at tt and 422.5 ns at worst (ss_cold), against 1000 ns specified (the startup row of the CI run named under Electrical characteristics, with the OTA core extracted and the rest schematic). Discard the samples of the first microsecond.

Power
-----

Supply power at 40 MS/s includes the 50 uA of IREF and is measured with a full-scale tone at 18.125 MHz. The row judges it at tt only, so the figures at the other three corners come from ``make power-corners``, run on 26 December 2026 at commit 4ca1421, with the OTA core extracted and the rest schematic. It reads 1.47 mW at tt, as the CI run at commit ca4d9a9 does. The CI run at commit 4f5799e, with the wider switches and faster clock edges of the quarter-period track, reads 1.49 mW at tt, and the CI run at commit de7aa52, with the faster VCMT replica and reference divider (0.1 mA more), 1.60 mW. The other corners of ``make power-corners`` were not rerun on that circuit. The current with EN low comes from the trim testbench of the CI run named under Electrical characteristics, which extrapolates the operating point's supply current to no testbench shunts (see doc/failures.rst, "Power-down current without an operating point").

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply power, EN high
     - Supply current, EN low
   * - tt (1.20 V, 27 C)
     - 1.47 mW
     - 0.025 uA
   * - ss_hot (1.14 V, 85 C)
     - 1.36 mW
     - 0.067 uA
   * - ss_cold (1.14 V, -20 C)
     - 1.35 mW
     - 0.0018 uA
   * - ff_cold (1.26 V, -20 C)
     - 1.60 mW
     - 0.028 uA

Supply rejection
----------------

Supply rejection is measured in hold by bench/psrr.sp, which settles the block with the clock running and then applies an AC term to VDD (``make psrr``, run on 26 December 2026 at commit 4ca1421, with the OTA core extracted and the rest schematic). Each figure is the supply ripple over the resulting ripple at the held outputs, differential (OUTP less OUTN) or common mode. The five mismatch samples are at tt, and the four corners are nominal.

.. list-table::
   :header-rows: 1

   * - Corner
     - Differential, 1 kHz
     - Differential, 1 MHz
     - Differential, 20 MHz
     - Common mode, 1 kHz
     - Common mode, 20 MHz
   * - tt, worst of 5 mismatch samples
     - 56.0 dB
     - 56.2 dB
     - 49.1 dB
     - 21.3 dB
     - 9.9 dB
   * - tt, sample 1
     - 65.8 dB
     - 65.6 dB
     - 61.0 dB
     - 25.3 dB
     - 10.7 dB
   * - tt, sample 2
     - 90.4 dB
     - 81.0 dB
     - 63.7 dB
     - 21.3 dB
     - 9.9 dB
   * - tt, sample 3
     - 61.8 dB
     - 60.7 dB
     - 49.1 dB
     - 21.5 dB
     - 10.2 dB
   * - tt, sample 4
     - 60.6 dB
     - 60.6 dB
     - 54.6 dB
     - 27.2 dB
     - 10.6 dB
   * - tt, sample 5
     - 56.0 dB
     - 56.2 dB
     - 57.0 dB
     - 22.7 dB
     - 10.3 dB
   * - tt, nominal
     - 84.6 dB
     - 84.6 dB
     - 83.8 dB
     - 23.9 dB
     - 10.5 dB
   * - ss_hot, nominal
     - 85.5 dB
     - 85.5 dB
     - 84.1 dB
     - 31.5 dB
     - 9.1 dB
   * - ss_cold, nominal
     - 85.5 dB
     - 85.5 dB
     - 84.5 dB
     - 28.3 dB
     - 11.2 dB
   * - ff_cold, nominal
     - 83.7 dB
     - 83.7 dB
     - 83.2 dB
     - 20.5 dB
     - 10.9 dB

The nominal differential figure of about 84 dB is set by the layout. In the extracted core INP couples to VDD with 0.706 fF and INN with 0.646 fF (``make couplings``), and that 60 aF difference against the 1 pF sampling capacitors gives 84 dB. Device mismatch sets the real figure, which is 56 dB at low frequency and 49 dB at 20 MHz in the worst of the five samples.

The output common mode follows VDD by design, because VCMO is the middle tap of the divider XR1 to XR4 from VDD in the bias generator, and the common-mode feedback refreshes its capacitors to VCMO on every cycle. A converter whose reference is taken from VDD therefore sees part of the supply ripple as common mode only. The common-mode figures above are those of the hold state alone, in which the refresh capacitors are off the loop, so they do not show that tracking over many cycles.

Electrical characteristics
--------------------------

The rows are judged at four corners: tt (1.20 V, 27 C), ss_hot (1.14 V, 85 C), ss_cold (1.14 V, -20 C) and ff_cold (1.26 V, -20 C), with the passives following the transistors. Minimum and maximum are taken over the four corners and typical is tt, unless the row names other conditions. Conditions are those of normal operation above. In the source column, "extracted core" means the OTA core from its extracted layout (wiring capacitance included) with the rest of the circuit from its schematic, and "model" means the behavioural model. Every figure in the run column CI comes from the clean-clone ``bash .ci/run`` of 26 December 2026 at commit b4fb12b, which reads every figure as the run at commit de7aa52 does.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 30 10 10 10 10 12 10

   * - Row
     - Min
     - Typ
     - Max
     - Limit
     - Source
     - Run
   * - function_tt, held staircase error at 40 MS/s, tt only
     -
     - 0.078 mV
     -
     - 1.56 mV max
     - extracted core
     - CI
   * - function, held staircase error at 40 MS/s
     - 0.026 mV
     - 0.078 mV
     - 0.374 mV
     - 1.56 mV max
     - extracted core
     - CI
   * - settling, full-scale step, error 10 ns after the hold edge
     - 0.0046 mV
     - 0.032 mV
     - 0.197 mV
     - 0.39 mV max
     - extracted core
     - CI
   * - ota_gain, OTA DC gain
     - 73.2 dB
     - 78.3 dB
     - 81.7 dB
     - 60 dB min
     - extracted core
     - CI
   * - phase_margin, hold-state loop
     - 79.7 deg
     - 80.4 deg
     - 80.4 deg
     - 60 deg min
     - extracted core
     - CI
   * - cm_phase_margin, common-mode loop, worse of hold and track
     - 73.8 deg
     - 76.5 deg
     - 79.1 deg
     - 45 deg min
     - extracted core
     - CI
   * - boost_phase_margin, worst gain-boost loop
     - 55.3 deg
     - 57.1 deg
     - 58.9 deg
     - 45 deg min
     - extracted core
     - CI
   * - sfdr, 0.8 Vpp at 18.125 MHz, 64 samples
     - 81.6 dB
     - 90.2 dB
     - 93.5 dB
     - 63 dB min
     - extracted core
     - CI
   * - sfdr_mismatch, as sfdr, 5 mismatch samples at tt
     - 90.3 dB
     -
     - 90.7 dB
     - 63 dB min
     - extracted core
     - CI
   * - noise, held sample at 85 C, estimate from .noise in hold plus kT/C
     - 227.7 uV
     - 231.8 uV
     - 244.3 uV
     - 280 uV max
     - extracted core
     - CI
   * - sndr_model, SNDR at 18.125 MHz over 4096 samples, noise on
     - 61.9 dB
     - 62.8 dB
     - 63.9 dB
     - 57 dB min
     - model
     - CI
   * - model_agreement, 64-sample SFDR, model without noise against the transistors
     - 0.21 dB
     - 0.21 dB
     - 1.91 dB
     - 3 dB max
     - model against extracted core
     - CI
   * - power, supply power at 40 MS/s, tt only
     -
     - 1.60 mW
     -
     - 2 mW max
     - extracted core
     - CI
   * - startup, EN rising to the first valid sample
     - 222.5 ns
     - 222.5 ns
     - 422.5 ns
     - 1000 ns max
     - extracted core
     - CI
   * - offset (stretch), untrimmed, mean and 3 sigma of 10 samples at tt
     - -7.33 mV
     - -0.66 mV
     - +6.01 mV
     - none
     - extracted core
     - CI
   * - sfdr_stretch (stretch), tt only
     -
     - 90.2 dB
     -
     - 70 dB min
     - extracted core
     - CI
   * - settling_50msps (stretch), error 8 ns after the hold edge at 50 MS/s
     - 0.051 mV
     - 0.257 mV
     - 1.240 mV
     - 0.39 mV max
     - extracted core
     - CI

.. list-table:: Rows of the project
   :header-rows: 1
   :widths: 30 10 10 10 10 12 10

   * - Row
     - Min
     - Typ
     - Max
     - Limit
     - Source
     - Run
   * - ota_ac_operating_point, AC operating point against the settled transient
     - 0.149 mV
     - 0.250 mV
     - 0.361 mV
     - 5 mV max
     - extracted core
     - CI
   * - loop_operating_point, as above for the loop run
     - 0.004 mV
     - 0.004 mV
     - 0.038 mV
     - 5 mV max
     - extracted core
     - CI
   * - cm_loop_operating_point, as above for the common-mode loop runs
     - 0.048 mV
     - 0.119 mV
     - 0.239 mV
     - 5 mV max
     - extracted core
     - CI
   * - boost_loop_operating_point, as above for the booster loop runs
     - 0.149 mV
     - 0.250 mV
     - 0.361 mV
     - 5 mV max
     - extracted core
     - CI
   * - noise_operating_point, as above for the noise run
     - 0.009 mV
     - 0.010 mV
     - 0.038 mV
     - 5 mV max
     - extracted core
     - CI
   * - gain_drop_at_swing, OTA gain loss with the outputs 0.2 V from the common mode
     - 0.68 dB
     - 0.98 dB
     - 1.68 dB
     - 3 dB max
     - extracted core
     - CI
   * - reset_residue, output difference left by the PH1 reset
     - 0.00002 mV
     - 0.0001 mV
     - 0.033 mV
     - 1 mV max
     - extracted core
     - CI
   * - cascode_branch_current, least folding-cascode current on a full-scale hold edge
     - 37.0 uA
     - 50.2 uA
     - 55.4 uA
     - 10 uA min
     - extracted core
     - CI
   * - settling_tail, largest error from 10 ns after the hold edge to the end of a 50 ns hold
     - 0.0046 mV
     - 0.031 mV
     - 0.193 mV
     - 0.2 mV max
     - extracted core
     - CI
   * - iref_pin_headroom, VDD less the IREF pin's peak while EN is low
     - 1.10 V
     - 1.17 V
     - 1.23 V
     - 0 V min
     - extracted core
     - CI
   * - trim_ratio, worst trimmed current against its code's ratio
     - 0.38 %
     - 0.38 %
     - 0.81 %
     - 2.5 % max
     - extracted core
     - CI
   * - disabled_current, supply current with EN low
     - 0.0018 uA
     - 0.025 uA
     - 0.067 uA
     - 1 uA max
     - extracted core
     - CI

Behavioural model
-----------------

Records too long for a transistor run, such as the 4096-sample SNDR, come from the behavioural model in python/vesh/model.py. Its parameters are measured at each corner by the model testbench from short block runs with the OTA core extracted: the input switch's resistance over the swing, the sampling and parasitic capacitances, the held output at eleven DC levels (settled, and at the read instant), a full-scale step, and the hold-state ``.noise``. The testbench then runs the transistors with the sfdr testbench's tone and read instants and compares the two 64-sample spectra. The model's 64-sample SFDR runs without noise, because transistor transients carry none, and the 4096-sample SNDR with it.

.. list-table:: Model against transistors, 64 samples at 18.125 MHz, from the CI run named above
   :header-rows: 1

   * - Corner
     - Transistors, SFDR
     - Model, SFDR
     - Model, SNDR (4096 samples)
     - Model, noise
   * - tt
     - 90.2 dB
     - 90.4 dB
     - 62.8 dB
     - 206.9 uV
   * - ss_hot
     - 81.6 dB
     - 80.9 dB
     - 61.9 dB
     - 227.7 uV
   * - ss_cold
     - 87.0 dB
     - 85.1 dB
     - 63.9 dB
     - 181.7 uV
   * - ff_cold
     - 93.4 dB
     - 94.9 dB
     - 63.0 dB
     - 201.0 uV

The largest spur is the third harmonic at every corner, in the transistors and in the model alike. The transistors' record starts at the eighth held sample, once the bias has settled from start-up (doc/failures.rst, "Start-up error in the SFDR record"). At these levels the transistor figure moves by about 0.5 dB with the transient's step limit alone (see doc/failures.rst, "Simulation time on the extracted core"), and the agreement row, which compares these two SFDR figures, reads 0.21 to 1.91 dB. On the core before its resizing, a transistor run with a 1.875 MHz tone in place of 18.125 MHz put the third harmonic at -108 dBc at tt and -84 dBc at ss_hot, so at tt the input switch's tracking set most of it, and at ss_hot the slow settling of the gain-boosted cascodes at the read instant. That run was not repeated on the resized core. The model's noise is at the corner's own temperature, so it is lower than the noise row, which is judged at 85 C. To run the model on a parameter file that the testbench wrote (model_parameters.toml in its run folder), use ``python3 -m vesh.model FILE``.

Open figures
------------

Every row of the specification is met at every corner. The noise row, the last to close, reads 244.3 uV at ff_cold and 85 C against 280 uV, and 231.8 uV at tt and 85 C, of which 107.3 uV is kT/C and 205.5 uV hold noise. ngspice has no periodic noise analysis, and its devices are silent in transient, so this figure is an estimate: the output noise of a ``.noise`` analysis in the hold state, integrated from 1 kHz to 10 GHz, added in power to the kT/C noise of the sampling capacitors. It is not a measurement of the sampled noise.

The stretch row at 50 MS/s (settling_50msps, error 8 ns after the hold edge, 0.39 mV) is met at tt (0.257 mV), ss_cold and ff_cold, and not at ss_hot, where it reads 1.24 mV. The output capacitors that lowered the noise slowed the hold settling that this goal needs. Use vesh at 40 MS/s.

Layout
------

The OTA core is drawn and measures 102.64 um by 131.73 um (13,521 um²). The switches, sampling capacitors, bias generator and clock generator are not drawn yet, so the area of the whole block is not known.

.. image:: ota_core_layout.png
   :alt: OTA core layout

Plots
-----

``make plots`` runs the settle testbench at tt and ss_hot and the ota_ac, loop and noise testbenches at tt, and draws the plots below from that run. They were drawn by the run on 26 December 2026 at commit 4ca1421, with the OTA core extracted and the rest schematic.

.. figure:: spectrum.png

   Held samples of the 18.125 MHz tone at tt: the transistors' 64 samples, the model's 64 samples without noise and its 4096 samples with noise. ``make plots`` runs the model testbench at tt for it.

.. figure:: settling.png

   Settling error after the hold edge at tt and ss_hot, with the 0.39 mV limit and the 10 ns read instant.

.. figure:: ota_open_loop.png

   OTA open-loop gain and phase at tt.

.. figure:: loop_gain.png

   Hold-state loop gain and phase at tt, with the crossover and the phase margin.

.. figure:: hold_noise.png

   Differential output noise density in hold at tt, 85 C and 27 C, from ``.noise`` in the hold state and not from a periodic noise analysis.
