* clock_gen phase timing
.include ../netlist/clock_gen.spice
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice

* supplies, clock_gen on its own source for its current
Vdd VDD 0 PWL(0 0 1n {vdd})
Vddclk VDDC 0 PWL(0 0 1n {vdd})

* clock through 50 ohm, 50 ps edges, high tracks
Vclk CLKS 0 PULSE(0 {vdd} 0 50p 50p 12.45n 25n)
Rclk CLKS CLK 50
Ven EN 0 PWL(0 0 1n {vdd})

Xdut CLK EN PH1 PH1B PH1E PH1EB PH2 PH2B VDDC 0 clock_gen

* real switch loads at mid-scale
Vinp INPS 0 0.6
Vinn INNS 0 0.6
Rinp INPS INP 50
Rinn INNS INN 50
Xswp INP XP PH1 PH1B VDD 0 bootstrap_switch
Xswn INN XN PH1 PH1B VDD 0 bootstrap_switch
Xfbp OUTP XP PH2 PH2B VDD 0 bootstrap_switch wsw=8u cboot_w=17u
Xfbn OUTN XN PH2 PH2B VDD 0 bootstrap_switch wsw=8u cboot_w=17u
Xsamp XP XN TP TN OUTP OUTN VCMT VCMT PH1 PH1B PH1E VDD 0 sampler
Vcmt VCMT 0 0.45

* OTA output stand-in with the DAC load
Vout OUTS 0 0.6
Routp OUTS OUTP 1k
Routn OUTS OUTN 1k
Cdacp OUTP 0 0.5p
Cdacn OUTN 0 0.5p

* CMFB switch gates
Ccmfb1 PH1 0 100f
Ccmfb1b PH1B 0 100f
Ccmfb2 PH2 0 100f
Ccmfb2b PH2B 0 100f

.options method=gear reltol=1e-4
.tran 5p 80n
.control
run

* measure the third hold edge and the following track edge
let half = vecmax(v(vdd)) / 2
meas tran t_clk_fall when v(clk)=$&half fall=1 td=60n
meas tran t_ph1e_fall when v(ph1e)=$&half fall=1 td=60n
meas tran t_ph1_fall when v(ph1)=$&half fall=1 td=60n
meas tran t_ph2_rise when v(ph2)=$&half rise=1 td=60n
meas tran t_ph2_fall when v(ph2)=$&half fall=1 td=70n
meas tran t_ph1_rise when v(ph1)=$&half rise=1 td=70n
meas tran t_ph1e_rise when v(ph1e)=$&half rise=1 td=70n
meas tran iclk avg i(vddclk) from=50n to=75n

let ph1e_delay = (t_ph1e_fall - t_clk_fall) * 1e9
let ph1_after = (t_ph1_fall - t_ph1e_fall) * 1e9
let gap_fall = (t_ph2_rise - t_ph1_fall) * 1e9
let gap_rise = (t_ph1_rise - t_ph2_fall) * 1e9
let gap_rise_e = (t_ph1e_rise - t_ph2_fall) * 1e9
let ph2_delay = (t_ph2_rise - t_clk_fall) * 1e9
let idd = -iclk * 1e6
echo "ph1e_delay_ns = $&ph1e_delay"
echo "ph1_after_ph1e_ns = $&ph1_after"
echo "nonoverlap_fall_ns = $&gap_fall"
echo "nonoverlap_rise_ns = $&gap_rise"
echo "nonoverlap_rise_ph1e_ns = $&gap_rise_e"
echo "ph2_delay_ns = $&ph2_delay"
echo "clock_idd_ua = $&idd"
.endc
.end
