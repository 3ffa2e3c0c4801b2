* track-and-hold testbench fixture

* supply, reference and trim code, 10 unless trim1 and trim0 are set
* VDD and the trim inputs ramp up over the first nanosecond, because the clock generator's
* feedback keeps a full-supply operating point from converging at ss_cold.
.param trim1=1 trim0=0
vdd VDD 0 pwl(0 0 1n {vdd})
vtrim1 TRIM1 0 pwl(0 0 1n {trim1*vdd})
vtrim0 TRIM0 0 pwl(0 0 1n {trim0*vdd})
iref VDD IREF 50u
cref IREF 0 1p

* 100 ohm differential source and 50 ohm clock driver
rsp SP INP 50
rsn SN INN 50
rck CK CLK 50

* converter DAC load
xloadp OUTP 0 cap_cmim w=18.2u l=18.2u
xloadn OUTN 0 cap_cmim w=18.2u l=18.2u

xdut INP INN OUTP OUTN CLK EN IREF TRIM1 TRIM0 VDD 0 vesh_th
