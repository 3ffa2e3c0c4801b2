OTA core layout
===============

The OTA core (netlist/ota_core.spice) is drawn by one Magic script, layout/ota_core.tcl, from the PDK's device generators. ``make layout`` writes build/gds/ota_core.gds, which measures 102.64 x 131.73 um (13,521 um²), and ``make layout-plot`` draws doc/ota_core_layout.png.

.. image:: ota_core_layout.png
   :width: 100%

Floorplan
---------

The main rows are stacked on the axis of the cell. From the bottom they are:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Lines over the row, from the top
   * - sinks
     - XSINKP, XSINKN, XSINKCP, XSINKCN in one diffusion
     - VSS, XP, VSS, XN, VSS
   * - substrate tap
     - VSS
     -
   * - NMOS cascodes
     - XNCASP, XNCASN
     - OUTP, XP, OUTN, VSS, OUTP, XN, OUTN
   * - substrate tap
     - VSS
     -
   * - input pair, two rows in the TAIL well
     - XPAIRP, XPAIRN and four shorted dummies
     - TAIL, XP, TAIL, XN, TAIL in each row
   * - well tap
     - VDD
     -
   * - PMOS cascodes
     - XPCASP, XPCASN
     - OUTP, YP, OUTN, VDD, OUTP, YN, OUTN
   * - well tap
     - VDD
     -
   * - loads with the tail split at both ends
     - XLOADP, XLOADN, XTAIL
     - VDD, YP, TAIL, VDD, TAIL, YN, VDD

The Metal4 trunks of the main rows run up the middle, each net of side P left of the axis and its side N twin right of it at the same distance and over the same height. Beside the rows, the gate straps (rsil) and one Metal4 column per net lead out to the boosters: the two boosters of side P are placed on the left and those of side N mirrored on the right. The CMFB switches lie under the sinks, and the CMFB capacitor columns and the output capacitors XCOP and XCON under those. Every port and every inner net is labelled in the top cell, because the testbenches tie, inject and probe at inner nets by name.

Sizes
-----

The size table at the top of layout/ota_core.tcl holds each device's type, finger width, length and finger count, in the order of the netlist, and names the netlist devices that each line draws. Every place in the drawing is worked out from that table, so a resize needs only the table edited, and the netlist to match. Note that the cascode rows are built from two-finger units, so their finger counts must stay even, and that the sinks and the CMFB sinks must be sized alike.

The drawing was tried with the sinks at 12 um fingers, the loads at 13 um fingers with 12 fingers, the booster pairs and tails at twice their width and the output capacitors at 20 um and at 21 um. It was also tried with every main-row finger 40 % narrower, and with 4 sinks and 13 load fingers. Each trial gave a clean DRC (the kit's deck), LVS against a netlist resized to match, and ``make rules``, and the three couplings of the table below stayed within 0.3 % between the sides. When the rows are as short as in the 40 % narrower trial, the NMOS-cascode booster finds no place whose pin lines keep 1 um from the row lines, so it falls back to 0.25 um, and its output then couples 0.27 fF to XP and 1.19 fF to XN.

Matching
--------

The input pair is a common centroid of two rows, ABBA over BAAB, with a shorted dummy at each end of each row. Its outer gate lines lie 2.3 um from the substrate tap below and from the well tap above.

Each main row is drawn so that, turned about its own centre, it maps side P onto side N. The two sides are interleaved in every row:

- The cascode rows use two-finger units in ABBA order on the left half of the row and that half's image, turned end for end with the sides exchanged, on the right (PNNP NPPN for the NMOS cascodes). Each unit is contacted only on the side of its own gate line, so no gate pad of one side lies under the other side's gate line.
- The sinks and the loads interleave their fingers in one diffusion. The shared source stripes take both ends when each device has an even finger count, and the drains otherwise, so that a stripe of XP faces a stripe of XN when the row is turned. The sink gates alternate between VBN and VCMFBG in ABBA order, counted from the left on side P and from the right on side N.
- The lines over each row read the same turned end for end with P and N exchanged. A VSS, VDD or TAIL line parts the two sides' lines, and each cascode row lies between two taps of the same supply.

The row lines of a side leave the rows at other heights than the other side's, so each booster is placed where its pin lines keep 1 um from every row line that they run beside. The CMFB switches and capacitor columns of side P are mirrored about the axis for side N, and no line of one side runs beside the other side's lines or plates.

Extracted couplings
-------------------

Every figure in this section comes from the extracted layout. To read them, you run:

.. code-block:: sh

   signoff extract signoff/ota_core.toml ota_core
   make couplings

``make couplings`` runs ``python3 -m vesh.couplings build/extracted/ota_core.spice``. It lists every net pair's total coupling in fF, then for every mirror pair of the core the P net's and the N net's coupling to each other net, with their ratio, and marks a pair whose values differ by more than 10 %. A coupling between two sided nets is set against its image (YP to XP against YN to XN), and a cross coupling likewise (YP to XN against YN to XP). VBP, VBN, VREFP and VREFN name device types, not sides, and are not taken as pairs.

The table gives the couplings that differed most between the sides before the rows were drawn for rotation (commit daadf34), after, and on the resized core as drawn now (commit c00b10d, whose devices are 1.3 times those of the first two columns).

.. list-table::
   :header-rows: 1

   * - Pair
     - Other net
     - Before, P / N (fF)
     - After, P / N (fF)
     - Resized core, P / N (fF)
   * - YP / YN
     - VDD
     - 28.38 / 23.44
     - 25.97 / 26.01
     - 28.07 / 28.12
   * - GPP / GPN
     - VDD
     - 8.61 / 6.02
     - 8.75 / 8.74
     - 9.18 / 9.14
   * - XP / XN
     - VBN
     - 7.92 / 5.94
     - 5.80 / 5.80
     - 5.96 / 5.96
   * - YP / YN
     - TAIL
     - 3.95 / 5.75
     - 2.96 / 3.08
     - 3.02 / 3.15
   * - GNP / GNN
     - VSS
     - 4.45 / 5.74
     - 5.31 / 5.30
     - 5.55 / 5.55
   * - XP / XN
     - VSS
     - 14.21 / 12.78
     - 12.88 / 12.87
     - 14.10 / 14.08
   * - GPP / GPN
     - OUTP / OUTN
     - 4.21 / 2.62
     - 3.89 / 3.94
     - 4.08 / 4.12
   * - GPP / GPN
     - YP / YN
     - 2.80 / 4.26
     - 2.41 / 2.36
     - 2.61 / 2.55
   * - OUTP / OUTN
     - YN / YP (cross)
     - 2.99 / 4.31
     - 2.46 / 2.41
     - 2.37 / 2.32
   * - OUTP / OUTN
     - XN / XP (cross)
     - 2.11 / 3.11
     - 1.67 / 1.67
     - 1.60 / 1.60
   * - INP / INN
     - XP / XN
     - 0.71 / 1.79
     - 1.67 / 1.67
     - 2.04 / 2.04
   * - BPOP / BPON
     - VREFN
     - 1.43 / 2.57
     - 2.47 / 2.47
     - 2.66 / 2.66
   * - BNOP / BNON
     - XP / XN
     - 0.16 / 1.01
     - 0.19 / 0.19
     - 0.18 / 0.18

No P and N coupling now differs by more than 0.17 fF, against 4.9 fF before. Seven pairs of more than 0.1 fF still differ by more than 10 %, against 36 before, and the largest of them is BPOP and BPON to VBP with 0.30 fF and 0.13 fF. The CMFB pairs (RCP and RCN, ROP and RON) agree within 0.001 fF. On the resized core no P and N coupling differs by more than 0.16 fF, seven pairs of more than 0.1 fF differ by more than 10 % (the largest again BPOP and BPON to VBP, 0.29 fF and 0.13 fF), and the CMFB pairs agree exactly.

The couplings between the two sides fell, because a common line now parts them in every row and the input trunks lie 1.4 um apart:

.. list-table::
   :header-rows: 1

   * - Nets
     - Before (fF)
     - After (fF)
     - Resized core (fF)
   * - INP to INN
     - 7.57
     - 3.41
     - 3.76
   * - XP to XN
     - 12.75
     - 9.79
     - 10.62
   * - YP to YN
     - 21.87
     - 18.38
     - 19.97
   * - OUTP to OUTN
     - 3.54
     - 3.54
     - 3.59
   * - GNP to GNN
     - 0.64
     - 0.03
     - 0.03
   * - GPP to GPN
     - 1.28
     - 0.06
     - 0.06

The sum of all couplings between a P net and an N net fell from 66.4 fF to 48.1 fF. None grew by more than 0.02 fF (INP to OUTN, from 0.11 fF to 0.13 fF).
