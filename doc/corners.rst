Corner crossings
================

The rows of the specification are judged at four corners (tt, ss_hot, ss_cold and ff_cold), where the passives follow the transistors: slow transistors with slow (wcs) resistors and capacitors, fast with fast (bcs). The crossings below check each block's shortest testbench where that pairing breaks, and where fast transistors meet the low supply hot. They are defined in bench/blocks.toml, run outside CI, and are not rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - VDD
     - Temperature
     - Resistors, capacitors, HBT
   * - ff_hot_low
     - ff
     - 1.14 V
     - 85 C
     - bcs
   * - ss_cold_fastpass
     - ss
     - 1.14 V
     - -20 C
     - bcs
   * - ff_cold_slowpass
     - ff
     - 1.26 V
     - -20 C
     - wcs

Run them all with ``make crossings``, or one with ``signoff sim bench/blocks.toml BENCH --corner CORNER``. The OTA core is simulated from its extracted layout and the other blocks from their schematics.

Results
-------

The table below comes from ``make crossings`` of 26 December 2026 at commit 18d3331 (``signoff sim bench/blocks.toml switch clock ota_ac cm_loop boost_loop trim startup function --corner ff_hot_low,ss_cold_fastpass,ff_cold_slowpass -j 5``), which took 6.6 minutes on 5 cores, with the trim testbench of commit 3f8f5e5 run again after its supply current with EN low was extrapolated to no shunts (see doc/failures.rst, "Power-down current without an operating point"). Limits are those of the rows that read the same figure. Every figure meets its limit at every crossing, so no block needed a repair and no crossing stands in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Testbench, figure
     - Limit
     - ff_hot_low
     - ss_cold_fastpass
     - ff_cold_slowpass
   * - switch, input switch Ron (worst level)
     -
     - 34.0 ohm
     - 38.3 ohm
     - 25.0 ohm
   * - switch, PH2 switch Ron (worst level)
     - 250 ohm
     - 117.9 ohm
     - 134.7 ohm
     - 87.0 ohm
   * - switch, highest steady voltage across a device
     - VDD, steady
     - 1.140 V
     - 1.140 V
     - 1.260 V
   * - clock, non-overlap at the hold edge (PH1 fall to PH2 rise)
     - above 0
     - 0.208 ns
     - 0.316 ns
     - 0.169 ns
   * - clock, non-overlap at the track edge (PH2 fall to PH1E rise)
     - above 0
     - 0.291 ns
     - 0.420 ns
     - 0.231 ns
   * - ota_ac, OTA DC gain
     - 60 dB min
     - 73.7 dB
     - 79.6 dB
     - 81.7 dB
   * - ota_ac, gain loss at 0.2 V from the common mode
     - 3 dB
     - 1.84 dB
     - 1.17 dB
     - 0.65 dB
   * - cm_loop, common-mode phase margin (worse of hold and track)
     - 45 deg min
     - 80.2 deg
     - 75.4 deg
     - 78.6 deg
   * - boost_loop, worst booster phase margin
     - 45 deg min
     - 59.1 deg
     - 56.9 deg
     - 55.1 deg
   * - ota_ac, cm_loop and boost_loop, AC operating point against the transient
     - 5 mV
     - 0.57 mV
     - 0.29 mV
     - 0.28 mV
   * - trim, worst current ratio error over the four codes
     - 3 %
     - 1.70 %
     - 2.82 %
     - 2.04 %
   * - trim, supply current with EN low
     - 1 uA
     - 0.78 uA
     - 0.002 uA
     - 0.023 uA
   * - startup, EN rising to the first valid sample
     - 1000 ns
     - 247.5 ns
     - 422.5 ns
     - 122.5 ns
   * - startup, IREF pin headroom while EN is low
     - 0 V min
     - 1.11 V
     - 1.10 V
     - 1.23 V
   * - function, held staircase error
     - 1.56 mV
     - 0.102 mV
     - 0.060 mV
     - 0.035 mV
   * - function, reset residue
     - 1 mV
     - 0.0001 mV
     - 0.255 mV
     - 0.00002 mV

The supply current with EN low at ff_hot_low, 0.78 uA against 1 uA, has the least margin of any crossing. It is subthreshold leakage of fast transistors at 85 C. Before the extrapolation it read 1.005 uA there, of which the testbench's 1 Gohm shunts carried about 0.22 uA.

Quarter-period track
--------------------

In the two-channel interleaved mode each channel's CLK is high for only 6.25 ns of its 25 ns period. The function and settle testbenches take the track duty as a parameter (``duty``, CLK high for duty times 25 ns, 0.5 unless set), which keeps every hold edge and read instant where it is at 50 %. ``make track-duty`` runs both testbenches at 25 % and 50 % at the four corners of the rows. At 25 % the function testbench reads the reset residue 0.1 ns before the hold edge, at the end of the quarter-period track, and the staircase still steps 23 ns into each period, after the read and inside the hold.

The table comes from ``signoff sim signoff/vesh.toml function settle --corner tt,ss_hot,ss_cold,ff_cold --at duty=0.25,0.5 -j 2`` at commit e379547, with the OTA core extracted and the rest schematic. It took 4.1 minutes on 2 cores and 476 s of CPU time. The limits are those of the rows that read the same figures.

.. list-table::
   :header-rows: 1

   * - Figure, duty
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - function, held staircase error, 25 %
     - 1.56 mV
     - 0.056 mV
     - 0.281 mV
     - 0.066 mV
     - 0.024 mV
   * - function, held staircase error, 50 %
     - 1.56 mV
     - 0.068 mV
     - 0.275 mV
     - 0.097 mV
     - 0.026 mV
   * - function, reset residue, 25 %
     - 1 mV
     - 0.054 mV
     - 0.267 mV
     - 0.686 mV
     - 0.009 mV
   * - function, reset residue, 50 %
     - 1 mV
     - 0.0001 mV
     - 0.005 mV
     - 0.038 mV
     - 0.00002 mV
   * - settle, error 10 ns after the hold edge, 25 %
     - 0.39 mV
     - 0.031 mV
     - 0.191 mV
     - 0.035 mV
     - 0.005 mV
   * - settle, error 10 ns after the hold edge, 50 %
     - 0.39 mV
     - 0.030 mV
     - 0.193 mV
     - 0.037 mV
     - 0.005 mV
   * - settle, largest error to the end of the hold, 25 %
     - 0.2 mV
     - 0.030 mV
     - 0.188 mV
     - 0.035 mV
     - 0.005 mV
   * - settle, largest error to the end of the hold, 50 %
     - 0.2 mV
     - 0.030 mV
     - 0.188 mV
     - 0.037 mV
     - 0.005 mV
   * - settle, least folding-cascode current, 25 %
     - 10 uA min
     - 49.8 uA
     - 45.0 uA
     - 37.0 uA
     - 55.4 uA
   * - settle, least folding-cascode current, 50 %
     - 10 uA min
     - 50.1 uA
     - 45.3 uA
     - 37.3 uA
     - 55.5 uA

The reset residue at ss_cold and 25 % is the figure that sized the output reset (see doc/failures.rst, "Output reset in a quarter-period track"). At 25 % the held error and the settling figures are at most 2 % above those at 50 %, so the top plates and the bootstrap capacitors settle within the shorter track.
