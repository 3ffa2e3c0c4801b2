* Switched core of the track-and-hold
.subckt switched_core INP INN OUTP OUTN TP TN OTAN OTAP TPS TNS PH1 PH1B PH1E PH2 PH2B
+ VCMO VBP VBPC VBNC VBN VREFP VREFN VDD VSS

* input switches, PH1
XSIP INP XP PH1 PH1B VDD VSS bootstrap_switch
XSIN INN XN PH1 PH1B VDD VSS bootstrap_switch

* flip-around switches, PH2, boosted from the OTA outputs
XSFP OUTP XP PH2 PH2B VDD VSS bootstrap_switch wsw=8u cboot_w=17u
XSFN OUTN XN PH2 PH2B VDD VSS bootstrap_switch wsw=8u cboot_w=17u

* sampling capacitors, top-plate switches and output reset
* The top-plate switches end on TPS and TNS, which vesh_th ties to VCMT and vesh_ti
* joins to VCMT through the shared sample switch.
XSAMP XP XN TP TN OUTP OUTN TPS TNS PH1 PH1B PH1E VDD VSS sampler

* OTA with CMFB
* The top plates (TP, TN) and the OTA inputs (OTAN, OTAP) are separate ports, so that the
* loop testbench can break the loop between them. Every other user joins TP to OTAN and TN to OTAP.
XCORE OTAP OTAN OUTP OUTN VCMO PH1 PH1B PH2 PH2B VBP VBPC VBNC VBN VREFP VREFN VDD VSS ota_core

.ends switched_core
