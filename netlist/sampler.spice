* Sampling capacitors and track switches
.subckt sampler XP XN TP TN OUTP OUTN TPS TNS PH1 PH1B PH1E VDD VSS

* sampling capacitors, top plate on the OTA input
Xcsp TP XP cap_cmim w=25.82u l=25.82u    $ 1.00 pF at typical
Xcsn TN XN cap_cmim w=25.82u l=25.82u    $ as Xcsp

* top-plate switches, far ends on VCMT or on the shared sample switch
* Both sides are identical so their charge injection stays common mode.
* Their Ron sets most of the track bandwidth and its mismatch between interleaved channels, so they
* are twice the width that settling alone needs. Their junctions on TP and TN cost settling in hold.
Xtopp TP PH1E TPS VSS sg13_lv_nmos w=34u l=0.13u ng=17   $ about 109 ohm at ss_hot, where VCMT leaves the least drive, for 0.6 GHz across Cs
Xtopn TN PH1E TNS VSS sg13_lv_nmos w=34u l=0.13u ng=17   $ as Xtopp

* output reset
* Both devices have only about 0.57 V of drive at mid-rail at ss_cold, and both are needed.
* The residue falls steeply with width, from 10.7 mV at 24 um to about 0.7 mV at 48 um in a 25 % track.
Xresetn OUTP PH1 OUTN VSS sg13_lv_nmos w=48u l=0.13u ng=24   $ with Xresetp about 0.82 kohm at ss_cold, leaves under 1 mV after the 5.2 ns reset of a 25 % track
Xresetp OUTP PH1B OUTN VDD sg13_lv_pmos w=48u l=0.13u ng=24  $ as Xresetn

* wire load estimates
* The cap_cmim model has no plate parasitic, so about 5 % of Cs is added on each bottom plate.
Cw_xp XP VSS 50f
Cw_xn XN VSS 50f
Cw_tp TP VSS 5f
Cw_tn TN VSS 5f
Cw_outp OUTP VSS 10f
Cw_outn OUTN VSS 10f
.ends sampler
