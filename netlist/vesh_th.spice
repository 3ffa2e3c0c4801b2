* vesh track-and-hold
.subckt vesh_th INP INN OUTP OUTN CLK EN IREF TRIM1 TRIM0 VDD VSS

* clock phases
XCLK CLK EN PH1 PH1B PH1E PH1EB PH2 PH2B VDD VSS clock_gen

* switches, sampler, OTA and bias, TP on the inverting input for negative feedback through Cs
XSWITCHED INP INN OUTP OUTN TP TN TP TN PH1 PH1B PH1E PH2 PH2B EN IREF TRIM1 TRIM0 VDD VSS switched_core

.ends vesh_th
