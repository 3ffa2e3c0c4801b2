* OTA core with CMFB
.subckt ota_core INP INN OUTP OUTN VCMO PH1 PH1B PH2 PH2B VBP VBPC VBNC VBN VREFP VREFN VDD VSS
XOTA INP INN OUTP OUTN VCMFB VBP VBPC VBNC VBN VREFP VREFN VDD VSS ota
XCMFB OUTP OUTN VCMFB VCMO VBN PH1 PH1B PH2 PH2B VDD VSS cmfb
.ends ota_core
