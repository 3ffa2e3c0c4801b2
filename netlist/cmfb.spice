* switched-capacitor CMFB
.subckt cmfb OUTP OUTN VCMFB VCMO VBN PH1 PH1B PH2 PH2B VDD VSS

* sense capacitors, four 25 fF units a side
XCSP1 VCMFB OUTP cap_cmim w=4.08u l=4.08u
XCSP2 VCMFB OUTP cap_cmim w=4.08u l=4.08u
XCSP3 VCMFB OUTP cap_cmim w=4.08u l=4.08u
XCSP4 VCMFB OUTP cap_cmim w=4.08u l=4.08u
XCSN1 VCMFB OUTN cap_cmim w=4.08u l=4.08u
XCSN2 VCMFB OUTN cap_cmim w=4.08u l=4.08u
XCSN3 VCMFB OUTN cap_cmim w=4.08u l=4.08u
XCSN4 VCMFB OUTN cap_cmim w=4.08u l=4.08u

* refresh capacitors, four units a side
* Equal to the sense capacitors, so a common-mode error halves every cycle and the loop settles from power-up in about ten cycles.
XCRP1 RCP ROP cap_cmim w=4.08u l=4.08u
XCRP2 RCP ROP cap_cmim w=4.08u l=4.08u
XCRP3 RCP ROP cap_cmim w=4.08u l=4.08u
XCRP4 RCP ROP cap_cmim w=4.08u l=4.08u
XCRN1 RCN RON cap_cmim w=4.08u l=4.08u
XCRN2 RCN RON cap_cmim w=4.08u l=4.08u
XCRN3 RCN RON cap_cmim w=4.08u l=4.08u
XCRN4 RCN RON cap_cmim w=4.08u l=4.08u

* charge to VCMO and VBN in hold
XSOPN ROP PH2 VCMO VSS sg13_lv_nmos w=0.5u l=0.13u
XSOPP ROP PH2B VCMO VDD sg13_lv_pmos w=1u l=0.13u
XSONN RON PH2 VCMO VSS sg13_lv_nmos w=0.5u l=0.13u
XSONP RON PH2B VCMO VDD sg13_lv_pmos w=1u l=0.13u
XSCP RCP PH2 VBN VSS sg13_lv_nmos w=0.5u l=0.13u
XSCN RCN PH2 VBN VSS sg13_lv_nmos w=0.5u l=0.13u

* share with the sense capacitors in track
XTOPN ROP PH1 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u
XTOPP ROP PH1B OUTP VDD sg13_lv_pmos w=1u l=0.13u
XTONN RON PH1 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u
XTONP RON PH1B OUTN VDD sg13_lv_pmos w=1u l=0.13u
XTCP RCP PH1 VCMFB VSS sg13_lv_nmos w=0.5u l=0.13u
XTCN RCN PH1 VCMFB VSS sg13_lv_nmos w=0.5u l=0.13u

* wire load estimates
CWCMFB VCMFB VSS 5f
.ends cmfb
