* vesh track-and-hold
.subckt vesh_th INP INN OUTP OUTN CLK EN IREF TRIM1 TRIM0 VDD VSS

* clock phases
XCLK CLK EN PH1 PH1B PH1E PH1EB PH2 PH2B VDD VSS clock_gen

* switches, sampler and OTA, TP on the inverting input for negative feedback through Cs
* The top-plate switches end on VCMT.
XSWITCHED INP INN OUTP OUTN TP TN TP TN VCMT VCMT PH1 PH1B PH1E PH2 PH2B
+ VCMO VBP VBPC VBNC VBN VREFP VREFN VDD VSS switched_core

* bias, VCMT and VCMO
XBIAS IREF EN TRIM1 TRIM0 VCMT VCMO VBP VBPC VBNC VBN VREFP VREFN VDD VSS bias_gen

.ends vesh_th
