vesh model switch: input switch on resistance over the swing, and the track window
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice
.include ../netlist/bias_gen.spice
.include ../netlist/clock_gen.spice

* supply, reference and trim 10, ramped from zero
vdd VDD 0 pwl(0 0 1n {vdd})
ven EN 0 pwl(0 0 1n {vdd})
vtrim1 TRIM1 0 pwl(0 0 1n {vdd})
vtrim0 TRIM0 0 0
iref VDD IREF 50u
cref IREF 0 1p
xbias IREF EN TRIM1 TRIM0 VCMT VCMO VBP VBPC VBNC VBN VREFP VREFN VDD 0 bias_gen

* clock through 50 ohm, 50 ps edges, high tracks
vck CKS 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
rck CKS CLK 50
xclk CLK EN PH1 PH1B PH1E PH1EB PH2 PH2B VDD 0 clock_gen

* input switches from 50 ohm onto the sampling capacitors, top plates on VCMT
.param level=0.6
vinp INSP 0 {level}
vinn INSN 0 {1.2 - level}
rinp INSP INP 50
rinn INSN INN 50
xsip INP XP PH1 PH1B VDD 0 bootstrap_switch
xsin INN XN PH1 PH1B VDD 0 bootstrap_switch
xsamp XP XN TP TN OUTP OUTN VCMT VCMT PH1 PH1B PH1E VDD 0 sampler

* flip-around switches from the OTA output stand-in with its DAC load
voutp OUTSP 0 0.6
voutn OUTSN 0 0.6
routp OUTSP OUTP 10
routn OUTSN OUTN 10
coutp OUTP 0 0.65p
coutn OUTN 0 0.65p
xsfp OUTP XP PH2 PH2B VDD 0 bootstrap_switch wsw=8u cboot_w=17u
xsfn OUTN XN PH2 PH2B VDD 0 bootstrap_switch wsw=8u cboot_w=17u

* probe currents, drawn through whichever switch is on
iprobep XP 0 100u
iproben XN 0 100u

* reltol 1e-5 and a 50 ps step read Ron within 0.002 ohm of reltol 1e-6 and 20 ps at tt, in 40 % of the time
.options method=gear reltol=1e-5 abstol=1e-12 vntol=1e-7
.tran 5p 63n 0 50p uic

.control
* input levels of side P, side N at the mirror level about 0.6 V
let levels = vector(9)
let j = 0
while j < 9
  let levels[j] = 0.35 + j*0.0625
  let j = j + 1
end

* Ron at the end of the third track phase, 0.3 ns before the hold edge
let j = 0
while j < 9
  let level_p = levels[j]
  let level_n = 1.2 - level_p
  alter vinp dc = $&level_p
  alter vinn dc = $&level_n

  * start up at reltol 1e-4, then run at the deck's own from the hold phase before the read
  * A start at reltol 1e-3 moved VCMT at the read by 21 uV at tt. The transient runs as in
  * model_hold.sp, and the saves are set for each level because delete all drops them too.
  * From the second level on, ngspice warns that the stop sets no breakpoint in the past,
  * and the stop still acts at the first step past 37.5 ns.
  save v(inp) v(inn) v(xp) v(xn) v(ph1e) v(clk) v(vcmt)
  option reltol=1e-4
  stop when time > 37.5n
  run
  option reltol=1e-5
  delete all
  resume

  meas tran vin_p find v(inp) at=62.2n
  meas tran vx_p find v(xp) at=62.2n
  meas tran vin_n find v(inn) at=62.2n
  meas tran vx_n find v(xn) at=62.2n
  let ron_p = (vin_p - vx_p)/100e-6
  let ron_n = (vin_n - vx_n)/100e-6
  echo "switch_level $&j $&vin_p $&ron_p $&vin_n $&ron_n"
  unlet vin_p
  unlet vx_p
  unlet vin_n
  unlet vx_n
  let j = j + 1
end

* track window from PH1E rising to the hold edge's PH1E falling, and VCMT
let half = 0.5*vecmax(v(clk))
meas tran ph1e_up when v(ph1e)=$&half rise=1 td=45n
meas tran ph1e_down when v(ph1e)=$&half fall=1 td=55n
meas tran clk_down when v(clk)=$&half fall=1 td=55n
meas tran vcmt find v(vcmt) at=62.2n
let track = ph1e_down - ph1e_up
let lag = ph1e_down - clk_down
echo "track_window $&track $&lag $&vcmt"
.endc
.end
