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
