* Two-phase clock generator
.subckt clock_gen CLK EN PH1 PH1B PH1E PH1EB PH2 PH2B VDD VSS

* invert enable
Xenb_n ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     $ static input, minimum size
Xenb_p ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* early phase, PH1EI = not((CLK or ENB) and PH2 released)
* The series PMOS pair carries the hold edge. It is ten times the NMOS width, because every
* picosecond it gains moves PH2 and the start of settling earlier at every corner.
Xoai_na PH1EI CLK OAIX VSS sg13_lv_nmos w=2u l=0.13u ng=1    $ track edge, an earlier PH1 lengthens the reset of a 25 % track
Xoai_nb PH1EI ENB OAIX VSS sg13_lv_nmos w=1u l=0.13u ng=1
Xoai_nc OAIX RELEASE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1   $ as Xoai_na
Xoai_pa OAIY CLK VDD VDD sg13_lv_pmos w=10u l=0.13u ng=5    $ hold edge, timed
Xoai_pb PH1EI ENB OAIY VDD sg13_lv_pmos w=10u l=0.13u ng=5
Xoai_pc PH1EI RELEASE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* drive PH1E and PH1EB
Xph1e_n PH1E PH1EI VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2   $ two 34 um top-plate gates and wiring, about 150 fF
Xph1e_p PH1E PH1EI VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
Xph1eb_n PH1EB PH1E VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ spare complement, wiring only
Xph1eb_p PH1EB PH1E VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* delay PH1 behind PH1E
* A light first stage into a heavy load sets the gap, which is 0.12 ns at ff_cold against a 0.1 ns minimum.
Xd1_n D1 PH1EI VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
Xd1_p D1 PH1EI VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
Xd2_n D2 D1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
Xd2_p D2 D1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3

* drive PH1 and PH1B
* PH1B is taken one stage early so the bootstrap pull-downs release before PH1 rises.
Xph1_n PH1 D2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4     $ about 250 fF of switch, reset and CMFB gates
Xph1_p PH1 D2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
Xph1b_n PH1B D1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4   $ as Xph1_n
Xph1b_p PH1B D1 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8

* hold phase, PH2I = not(CLK or ENB or PH1)
Xnor_na PH2I CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    $ track edge has 0.3 ns of slack
Xnor_nb PH2I ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xnor_nc PH2I PH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xnor_pa NORX CLK VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3     $ the rising output is timed, so the stack is wide
Xnor_pb NORY ENB NORX VDD sg13_lv_pmos w=6u l=0.13u ng=3
Xnor_pc PH2I PH1 NORY VDD sg13_lv_pmos w=6u l=0.13u ng=3

* buffer PH2
Xr1_n R1 PH2I VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1    $ taper of about 3 toward the drivers
Xr1_p R1 PH2I VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
Xr2_n R2 R1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xr2_p R2 R1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
Xr3_n R3 R2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xr3_p R3 R2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* drive PH2 and PH2B
* PH2B is taken one stage early, as for PH1B.
Xph2_n PH2 R3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4     $ about 150 fF of switch and CMFB gates
Xph2_p PH2 R3 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
Xph2b_n PH2B R2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4   $ as Xph2_n
Xph2b_p PH2B R2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8

* sense PH2 for the track edge
* Three small stages hold PH1E back until PH2 has been low for at least 0.2 ns.
Xs1_n S1 PH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    $ delay only, minimum size
Xs1_p S1 PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Xs2_n S2 S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xs2_p S2 S1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Xs3_n RELEASE S2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xs3_p RELEASE S2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* wire load estimates
Cw_ph1 PH1 VSS 30f
Cw_ph1b PH1B VSS 30f
Cw_ph2 PH2 VSS 30f
Cw_ph2b PH2B VSS 30f
Cw_ph1e PH1E VSS 15f
Cw_ph1eb PH1EB VSS 5f
Cw_ph1ei PH1EI VSS 2f
Cw_ph2i PH2I VSS 2f
Cw_d1 D1 VSS 2f
Cw_d2 D2 VSS 2f
Cw_r1 R1 VSS 1f
Cw_r2 R2 VSS 2f
Cw_r3 R3 VSS 2f
Cw_s RELEASE VSS 2f
.ends clock_gen
