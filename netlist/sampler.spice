* Sampling capacitors and track switches
.subckt sampler XP XN TP TN OUTP OUTN TPS TNS PH1 PH1B PH1E VDD VSS

* sampling capacitors, top plate on the OTA input
Xcsp TP XP cap_cmim w=25.82u l=25.82u    $ 1.00 pF at typical
Xcsn TN XN cap_cmim w=25.82u l=25.82u    $ as Xcsp

* top-plate switches, far ends on VCMT or on the shared sample switch
* Both sides are identical so their charge injection stays common mode.
Xtopp TP PH1E TPS VSS sg13_lv_nmos w=16u l=0.13u ng=8   $ about 150 ohm at ss_cold, in series with the input path, settles a 0.3 V kick within 2 ns
Xtopn TN PH1E TNS VSS sg13_lv_nmos w=16u l=0.13u ng=8   $ as Xtopp

* output reset
* Both devices have only about 0.57 V of drive at mid-rail at ss_cold.
Xresetn OUTP PH1 OUTN VSS sg13_lv_nmos w=24u l=0.13u ng=12   $ with Xresetp about 1.5 kohm, so 0.8 V on 1.1 pF a side decays below 1 mV within the track phase
Xresetp OUTP PH1B OUTN VDD sg13_lv_pmos w=24u l=0.13u ng=12  $ as Xresetn

* wire load estimates
* The cap_cmim model has no plate parasitic, so about 5 % of Cs is added on each bottom plate.
Cw_xp XP VSS 50f
Cw_xn XN VSS 50f
Cw_tp TP VSS 5f
Cw_tn TN VSS 5f
Cw_outp OUTP VSS 10f
Cw_outn OUTN VSS 10f
.ends sampler
