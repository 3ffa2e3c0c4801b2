* Shared sample switch of the interleaved mode
.subckt sample_switch TPS TNS VCMT MCLK VDD VSS

* buffer MCLK onto the switch gates
* The falling edge sets both channels' sampling instant, so the pull-down path is the strong one.
Xbuf1_n SGB MCLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2      $ about 25 fF on the MCLK pin with Xbuf1_p
Xbuf1_p SGB MCLK VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6     $ raises SGB fast for the falling edge of SG, about 0.12 pF of gate
Xbuf2_n SG SGB VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20      $ about 0.8 pF of switch gates and wiring, fall near 50 ps
Xbuf2_p SG SGB VDD VDD sg13_lv_pmos w=40u l=0.13u ng=20      $ rising edge starts a track, which waits on PH1E anyway

* switches from each side's shared node to VCMT
* Each sits in series with a channel's top-plate switch with the same low gate drive, which is least
* where VCMT is highest (0.55 V at tt), not at ss_cold.
Xsp TPS SG VCMT VSS sg13_lv_nmos w=128u l=0.13u ng=64    $ 42 ohm at tt, under a quarter of a 34 um top-plate switch
Xsn TNS SG VCMT VSS sg13_lv_nmos w=128u l=0.13u ng=64    $ as Xsp

* wire load estimates
* TPS and TNS run to both channels' samplers.
Cw_sg SG VSS 30f
Cw_sgb SGB VSS 2f
Cw_tps TPS VSS 15f
Cw_tns TNS VSS 15f
.ends sample_switch
