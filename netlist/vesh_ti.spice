* vesh two-channel interleaved track-and-hold
.subckt vesh_ti INP INN OUTAP OUTAN OUTBP OUTBN MCLK CHA EN IREF TRIM1 TRIM0 VDD VSS

* channel clocks and enables
XCLOCK MCLK EN CLKA CLKB ENA ENB CHA VDD VSS ti_clock

* phases of each channel
XCLKA CLKA ENA PH1_A PH1B_A PH1E_A PH1EB_A PH2_A PH2B_A VDD VSS clock_gen
XCLKB CLKB ENB PH1_B PH1B_B PH1E_B PH1EB_B PH2_B PH2B_B VDD VSS clock_gen

* channels, TP on the inverting input for negative feedback through Cs
* Both channels' top-plate switches end on TPS and TNS.
XCHANA INP INN OUTAP OUTAN TPA TNA TPA TNA TPS TNS PH1_A PH1B_A PH1E_A PH2_A PH2B_A
+ VCMO VBP VBPC VBNC VBN VREFP VREFN VDD VSS switched_core
XCHANB INP INN OUTBP OUTBN TPB TNB TPB TNB TPS TNS PH1_B PH1B_B PH1E_B PH2_B PH2B_B
+ VCMO VBP VBPC VBNC VBN VREFP VREFN VDD VSS switched_core

* shared sample switch to VCMT
XSHARED TPS TNS VCMT MCLK VDD VSS sample_switch

* bias, VCMT and VCMO for both channels
XBIAS IREF EN TRIM1 TRIM0 VCMT VCMO VBP VBPC VBNC VBN VREFP VREFN VDD VSS bias_gen

.ends vesh_ti
