* interleaved track-and-hold testbench fixture

* supply, reference and trim code 10
* VDD and TRIM1 ramp up over the first nanosecond, as for vesh_th.
vdd VDD 0 pwl(0 0 1n {vdd})
vtrim1 TRIM1 0 pwl(0 0 1n {vdd})
vtrim0 TRIM0 0 0
iref VDD IREF 50u
cref IREF 0 1p

* 100 ohm differential source and 50 ohm master clock driver
rsp SP INP 50
rsn SN INN 50
rck CK MCLK 50

* converter DAC loads of both channels
xloadap OUTAP 0 cap_cmim w=18.2u l=18.2u
xloadan OUTAN 0 cap_cmim w=18.2u l=18.2u
xloadbp OUTBP 0 cap_cmim w=18.2u l=18.2u
xloadbn OUTBN 0 cap_cmim w=18.2u l=18.2u

* the CHA pin drives a small logic input
ccha CHA 0 5f

xdut INP INN OUTAP OUTAN OUTBP OUTBN MCLK CHA EN IREF TRIM1 TRIM0 VDD 0 vesh_ti
