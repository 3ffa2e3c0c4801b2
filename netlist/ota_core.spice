* OTA core with CMFB
.subckt ota_core INP INN OUTP OUTN VCMO PH1 PH1B PH2 PH2B VBP VBPC VBNC VBN VREFP VREFN VDD VSS
* tail and input pair
* tail, gm/ID 12, ID/W 1.46 A/m, L 0.5u, W 213.7u, 312 uA
XTAIL TAIL VBP VDD VDD sg13_lv_pmos w=213.7u l=0.5u ng=20
* input pair, gm/ID 16, ID/W 1.67 A/m, L 0.2u, W 93.46u (drawn 8 x 11.68u), 156 uA
XPAIRP XN INP TAIL TAIL sg13_lv_pmos w=93.44u l=0.2u ng=8
XPAIRN XP INN TAIL TAIL sg13_lv_pmos w=93.44u l=0.2u ng=8

* folding sinks
* fixed sink, gm/ID 12, ID/W 3.30 A/m, L 1u, W 56.68u (drawn 5 x 11.34u), 187 uA
XSINKP XP VBN VSS VSS sg13_lv_nmos w=56.7u l=1u ng=5
XSINKN XN VBN VSS VSS sg13_lv_nmos w=56.7u l=1u ng=5
* CMFB sink, half of the sink so that the output common mode stays within 10 mV of VCMO at ff_cold
* gm/ID 12, ID/W 3.30 A/m, L 1u, W 56.68u (drawn 5 x 11.34u), 187 uA
XSINKCP XP VCMFBG VSS VSS sg13_lv_nmos w=56.7u l=1u ng=5
XSINKCN XN VCMFBG VSS VSS sg13_lv_nmos w=56.7u l=1u ng=5

* folding cascodes
* NMOS cascode, gm/ID 18, ID/W 3.11 A/m, L 0.2u, W 70.1u (drawn 8 x 8.76u), 218 uA
XNCASP OUTP GNP XP VSS sg13_lv_nmos w=70.08u l=0.2u ng=8
XNCASN OUTN GNN XN VSS sg13_lv_nmos w=70.08u l=0.2u ng=8

* load cascodes and loads
* PMOS cascode, gm/ID 16, ID/W 1.28 A/m, L 0.2u, W 170.96u, 218 uA
XPCASP OUTP GPP YP VDD sg13_lv_pmos w=170.96u l=0.2u ng=16
XPCASN OUTN GPN YN VDD sg13_lv_pmos w=170.96u l=0.2u ng=16
* load, gm/ID 12, ID/W 1.46 A/m, L 0.5u, W 149.32u (drawn 14 x 10.665u), 218 uA
XLOADP YP VBP VDD VDD sg13_lv_pmos w=149.31u l=0.5u ng=14
XLOADN YN VBP VDD VDD sg13_lv_pmos w=149.31u l=0.5u ng=14

* NMOS cascode booster, side P
* booster tail, gm/ID 12, ID/W 1.63 A/m, L 0.5u, W 12.24u, 20 uA
XBNTAILP BNSP VBP VDD VDD sg13_lv_pmos w=12.24u l=0.5u ng=2
* booster pair, gm/ID 18, ID/W 1.02 A/m, L 0.2u, W 9.8u, 10 uA
XBNPAIRIP BNFIP XP BNSP BNSP sg13_lv_pmos w=9.8u l=0.2u ng=2
XBNPAIRRP BNFRP VREFN BNSP BNSP sg13_lv_pmos w=9.8u l=0.2u ng=2
* booster sink, gm/ID 12, ID/W 3.30 A/m, L 1u, W 6.97u (15 % over the table's 6.06u for the narrow-width effect), 20 uA
XBNSINKIP BNFIP VBN VSS VSS sg13_lv_nmos w=6.97u l=1u ng=2
XBNSINKRP BNFRP VBN VSS VSS sg13_lv_nmos w=6.97u l=1u ng=2
* booster cascode, gm/ID 20, ID/W 1.80 A/m, L 0.3u, W 5.56u, 10 uA
XBNCASIP BNOP VBNC BNFIP VSS sg13_lv_nmos w=5.56u l=0.3u
XBNCASRP BNDP VBNC BNFRP VSS sg13_lv_nmos w=5.56u l=0.3u
* booster mirror, gm/ID 12, ID/W 2.57 A/m, L 0.3u, W 3.9u, 10 uA
XBNMIRRP BNDP BNDP VDD VDD sg13_lv_pmos w=3.9u l=0.3u
XBNMIROP BNOP BNDP VDD VDD sg13_lv_pmos w=3.9u l=0.3u

* NMOS cascode booster, side N
* booster tail, gm/ID 12, ID/W 1.63 A/m, L 0.5u, W 12.24u, 20 uA
XBNTAILN BNSN VBP VDD VDD sg13_lv_pmos w=12.24u l=0.5u ng=2
* booster pair, gm/ID 18, ID/W 1.02 A/m, L 0.2u, W 9.8u, 10 uA
XBNPAIRIN BNFIN XN BNSN BNSN sg13_lv_pmos w=9.8u l=0.2u ng=2
XBNPAIRRN BNFRN VREFN BNSN BNSN sg13_lv_pmos w=9.8u l=0.2u ng=2
* booster sink, gm/ID 12, ID/W 3.30 A/m, L 1u, W 6.97u (15 % over the table's 6.06u for the narrow-width effect), 20 uA
XBNSINKIN BNFIN VBN VSS VSS sg13_lv_nmos w=6.97u l=1u ng=2
XBNSINKRN BNFRN VBN VSS VSS sg13_lv_nmos w=6.97u l=1u ng=2
* booster cascode, gm/ID 20, ID/W 1.80 A/m, L 0.3u, W 5.56u, 10 uA
XBNCASIN BNON VBNC BNFIN VSS sg13_lv_nmos w=5.56u l=0.3u
XBNCASRN BNDN VBNC BNFRN VSS sg13_lv_nmos w=5.56u l=0.3u
* booster mirror, gm/ID 12, ID/W 2.57 A/m, L 0.3u, W 3.9u, 10 uA
XBNMIRRN BNDN BNDN VDD VDD sg13_lv_pmos w=3.9u l=0.3u
XBNMIRON BNON BNDN VDD VDD sg13_lv_pmos w=3.9u l=0.3u

* PMOS cascode booster, side P
* booster tail, gm/ID 12, ID/W 3.42 A/m, L 1u, W 9.36u, 32 uA
* 32 uA rather than 40 uA leaves 10 uA in the booster cascode, whose folding-node pole set the booster loop's phase margin
XBPTAILP BPSP VBN VSS VSS sg13_lv_nmos w=9.36u l=1u ng=2
* booster pair, gm/ID 21, ID/W 1.47 A/m, L 0.3u, W 10.85u (drawn 11.12u), 16 uA
XBPPAIRIP BPFIP YP BPSP VSS sg13_lv_nmos w=11.12u l=0.3u ng=2
XBPPAIRRP BPFRP VREFP BPSP VSS sg13_lv_nmos w=11.12u l=0.3u ng=2
* booster source, gm/ID 12, ID/W 1.55 A/m, L 0.5u, W 16.79u, 26 uA
XBPSRCIP BPFIP VBP VDD VDD sg13_lv_pmos w=16.79u l=0.5u ng=2
XBPSRCRP BPFRP VBP VDD VDD sg13_lv_pmos w=16.79u l=0.5u ng=2
* booster cascode, gm/ID 13.5, ID/W 1.75 A/m, L 0.3u, W 5.71u (drawn 5.56u), 10 uA
XBPCASIP BPOP VBPC BPFIP VDD sg13_lv_pmos w=5.56u l=0.3u ng=2
XBPCASRP BPDP VBPC BPFRP VDD sg13_lv_pmos w=5.56u l=0.3u ng=2
* booster mirror, gm/ID 10, ID/W 10.0 A/m, L 0.5u, W 1.0u (drawn 0.96u), 10 uA
XBPMIRRP BPDP BPDP VSS VSS sg13_lv_nmos w=0.96u l=0.5u
XBPMIROP BPOP BPDP VSS VSS sg13_lv_nmos w=0.96u l=0.5u

* PMOS cascode booster, side N
* booster tail, gm/ID 12, ID/W 3.42 A/m, L 1u, W 9.36u, 32 uA
XBPTAILN BPSN VBN VSS VSS sg13_lv_nmos w=9.36u l=1u ng=2
* booster pair, gm/ID 21, ID/W 1.47 A/m, L 0.3u, W 10.85u (drawn 11.12u), 16 uA
XBPPAIRIN BPFIN YN BPSN VSS sg13_lv_nmos w=11.12u l=0.3u ng=2
XBPPAIRRN BPFRN VREFP BPSN VSS sg13_lv_nmos w=11.12u l=0.3u ng=2
* booster source, gm/ID 12, ID/W 1.55 A/m, L 0.5u, W 16.79u, 26 uA
XBPSRCIN BPFIN VBP VDD VDD sg13_lv_pmos w=16.79u l=0.5u ng=2
XBPSRCRN BPFRN VBP VDD VDD sg13_lv_pmos w=16.79u l=0.5u ng=2
* booster cascode, gm/ID 13.5, ID/W 1.75 A/m, L 0.3u, W 5.71u (drawn 5.56u), 10 uA
XBPCASIN BPON VBPC BPFIN VDD sg13_lv_pmos w=5.56u l=0.3u ng=2
XBPCASRN BPDN VBPC BPFRN VDD sg13_lv_pmos w=5.56u l=0.3u ng=2
* booster mirror, gm/ID 10, ID/W 10.0 A/m, L 0.5u, W 1.0u (drawn 0.96u), 10 uA
XBPMIRRN BPDN BPDN VSS VSS sg13_lv_nmos w=0.96u l=0.5u
XBPMIRON BPON BPDN VSS VSS sg13_lv_nmos w=0.96u l=0.5u

* gate straps, where the booster loops and the common-mode loop are broken for measurement
XSTRAPNP BNOP GNP VSS rsil w=1u l=0.5u
XSTRAPNN BNON GNN VSS rsil w=1u l=0.5u
XSTRAPPP BPOP GPP VSS rsil w=1u l=0.5u
XSTRAPPN BPON GPN VSS rsil w=1u l=0.5u
XSTRAPCM VCMFB VCMFBG VSS rsil w=1u l=0.5u

* output capacitors, about 1 pF a side
* They narrow the hold-state noise bandwidth, which the settling time can spare.
XCOP OUTP VSS cap_cmim w=26.2u l=26.2u
XCON OUTN VSS cap_cmim w=26.2u l=26.2u

* switched-capacitor CMFB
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
.ends ota_core
