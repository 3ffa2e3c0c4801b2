* OTA bias generator
.subckt bias_gen IREF EN TRIM1 TRIM0 VCMT VCMO VBP VBPC VBNC VBN VREFP VREFN VDD VSS

* enable inverter
XINVP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XINVN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* reference diode, eight 6.25 uA units, L 4u so that the trim units match it at a higher drain voltage
XREF IREF IREF VSS VSS sg13_lv_nmos w=16u l=4u ng=8
* shunt IREF to ground while disabled
XSHUNT IREF ENB VSS VSS sg13_lv_nmos w=4u l=0.13u

* trim bank, 6 units fixed, 2 on TRIM1, 1 on TRIM0
XTRF TRF IREF VSS VSS sg13_lv_nmos w=12u l=4u ng=6
XTR1 TR1 IREF VSS VSS sg13_lv_nmos w=4u l=4u ng=2
XTR0 TR0 IREF VSS VSS sg13_lv_nmos w=2u l=4u
XSWF VBP EN TRF VSS sg13_lv_nmos w=6u l=0.13u
XSW1 VBP TRIM1 TR1 VSS sg13_lv_nmos w=2u l=0.13u
XSW0 VBP TRIM0 TR0 VSS sg13_lv_nmos w=1u l=0.13u

* PMOS reference at the tail and load density (1.46 A/m at L 0.5u), 50 uA
XPREF PD1 VBP VDD VDD sg13_lv_pmos w=34.25u l=0.5u ng=3
XPREFC VBP VBPC PD1 VDD sg13_lv_pmos w=22u l=0.2u ng=2

* NMOS reference, one finger of a sink (11.34u at L 1u), 37.4 uA
* A single finger matches the sinks' fingers. The first reference, 15u in two fingers,
* ran 8 % under the sinks' density in weak inversion and left VCMFB 22 mV under VBN.
XPM2 PD2 VBP VDD VDD sg13_lv_pmos w=25.62u l=0.5u ng=2
XPM2C VBN VBPC PD2 VDD sg13_lv_pmos w=16.48u l=0.2u ng=2
XNREF ND2 VBN VSS VSS sg13_lv_nmos w=11.34u l=1u
XNREFC VBN VBNC ND2 VSS sg13_lv_nmos w=12.39u l=0.5u ng=2

* cascode gate voltages
* VBPC is fed straight from IREF, because a feed from VBN would close a loop through
* the PMOS reference cascode that can rest with every current off.
* VBNC sits one cascode VGS above VREFN, so that the NMOS reference's drain stays at the
* sinks' drain voltage (VREFN under the boosters) at every trim code. XNBC copies XNREFC
* at its source voltage, and XNBS, a copy of XNREF, takes its 37.4 uA back out of VREFN.
* XPM3 is cascoded like XPM2, so that the two currents match and VREFN stays on its tap.
XPM3 PD3 VBP VDD VDD sg13_lv_pmos w=25.62u l=0.5u ng=2
XPM3C VBNC VBPC PD3 VDD sg13_lv_pmos w=16.48u l=0.2u ng=2
XNBC VBNC VBNC VREFN VSS sg13_lv_nmos w=12.39u l=0.5u ng=2
XNBS VREFN VBN VSS VSS sg13_lv_nmos w=11.34u l=1u
* 12.5 uA into a long narrow diode puts VBPC near 0.75 V below VDD
XNM3 VBPC IREF VSS VSS sg13_lv_nmos w=4u l=4u ng=2
XPBC VBPC VBPC VDD VDD sg13_lv_pmos w=3.5u l=2u

* VCMT replica, three quarters of one input device at its density (90 uA), below a 0.25 V drop in 2.8 kohm
* The replica is fed from IREF ahead of the trim, so that VCMT and the tail's drain voltage
* stay put when the code changes. Fed from VBN, VCMT fell 47 mV from code 10 to code 11 at ss_cold.
* At 30 uA VCMT sat behind about 10 kohm and took 400 ns to settle in the interleaved mode.
XNM4 VCMT IREF VSS VSS sg13_lv_nmos w=28.8u l=4u ng=15    $ 14.4 units of the reference
XREP VCMT VCMT RS RS sg13_lv_pmos w=54u l=0.2u ng=6
XRHD VDD RS VSS rppd w=3u l=32u                           $ 2.8 kohm
* 4 pF holds VCMT while the top plates connect at track start
XCMT VCMT VSS cap_cmim w=51.6u l=51.6u

* reference divider, 20 kohm and 60 uA, taps near 0.833, 0.5 and 0.174 of VDD, switched off with EN
* The CMFB refresh draws from VCMO while the output common mode settles after EN. At 60 kohm
* that charge held VCMO and both booster references off for over 300 ns.
XDSWP DT ENB VDD VDD sg13_lv_pmos w=12u l=0.13u
XR1 DT VREFP VSS rppd w=1.5u l=19.3u
XR2 VREFP VCMO VSS rppd w=1.5u l=38.3u
XR3 VCMO VREFN VSS rppd w=1.5u l=37.55u
XR4 VREFN DB VSS rppd w=1.5u l=20.05u
XDSWN DB EN VSS VSS sg13_lv_nmos w=6u l=0.13u
XCCMO VCMO VSS cap_cmim w=25.8u l=25.8u
XCRFP VREFP VSS cap_cmim w=18.3u l=18.3u
XCRFN VREFN VSS cap_cmim w=18.3u l=18.3u

* hold the bias off while disabled
XPOFF VBP EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XNOFF VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends bias_gen
