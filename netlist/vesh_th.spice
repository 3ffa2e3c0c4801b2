* vesh track-and-hold
.subckt vesh_th INP INN OUTP OUTN CLK EN IREF TRIM1 TRIM0 VDD VSS

* clock phases
XCLK CLK EN PH1 PH1B PH1E PH1EB PH2 PH2B VDD VSS clock_gen

* input switches, PH1
XSIP INP XP PH1 PH1B VDD VSS bootstrap_switch
XSIN INN XN PH1 PH1B VDD VSS bootstrap_switch

* flip-around switches, PH2, boosted from the OTA outputs
XSFP OUTP XP PH2 PH2B VDD VSS bootstrap_switch wsw=8u cboot_w=17u
XSFN OUTN XN PH2 PH2B VDD VSS bootstrap_switch wsw=8u cboot_w=17u

* sampling capacitors, top-plate switches and output reset
XSAMP XP XN TP TN OUTP OUTN VCMT PH1 PH1B PH1E VDD VSS sampler

* OTA with CMFB, TP on the inverting input for negative feedback through Cs
XCORE TN TP OUTP OUTN VCMO PH1 PH1B PH2 PH2B VBP VBPC VBNC VBN VREFP VREFN VDD VSS ota_core

* bias, VCMT and VCMO
XBIAS IREF EN TRIM1 TRIM0 VCMT VCMO VBP VBPC VBNC VBN VREFP VREFN VDD VSS bias_gen

.ends vesh_th
