vesh model caps: sampling capacitance, bottom-plate load and top-plate switch in track
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice

* static track state at the instant the top plates open: input and flip-around switches off
* Both bootstrapped switches are held off, because their junctions load the bottom plate
* alike whether on or off, and the off state has an operating point.
* The model testbench sets vcmt to the bias generator's VCMT from the switch run, because the
* bias generator has no operating point of its own without its start-up transient.
.param vcmt=0.44 level=0.6 itop=0
vdd VDD 0 {vdd}

* switch gates
vph1e PH1E 0 {vdd}
vph1 PH1 0 0
vph1b PH1B 0 {vdd}
vph2 PH2 0 0
vph2b PH2B 0 {vdd}

* VCMT, whose current is the sampling capacitor's
vcmtsrc VCMT 0 {vcmt}

* input and output sides at the common mode
vinp INP 0 0.6
vinn INN 0 0.6
voutp OUTP 0 0.6
voutn OUTN 0 0.6

* switches and sampler
xsip INP XP PH1 PH1B VDD 0 bootstrap_switch
xsin INN XN PH1 PH1B VDD 0 bootstrap_switch
xsfp OUTP XP PH2 PH2B VDD 0 bootstrap_switch wsw=8u cboot_w=17u
xsfn OUTN XN PH2 PH2B VDD 0 bootstrap_switch wsw=8u cboot_w=17u
xsamp XP XN TP TN OUTP OUTN VCMT VCMT PH1 PH1B PH1E VDD 0 sampler

* bottom plate of side P driven at the level under test, side N held at the common mode
vxp XP 0 dc {level} ac 1
vxn XN 0 dc 0.6

* top-plate probe current for the switch resistance
itopp 0 TP dc {itop}

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
* levels and index before any analysis, so that every plot sees them
let levels = vector(9)*0.0625 + 0.35
let j = 0

* top-plate switch from a 100 uA probe
op
let tp_zero = v(tp) - v(vcmt)
set tp_zero_value = "$&tp_zero"
alterparam itop = 100e-6
reset
op
let top_ohm = (v(tp) - v(vcmt) - $tp_zero_value)/100e-6
echo "top_switch $&top_ohm"
alterparam itop = 0

* Cs from the current into VCMT, the rest of the bottom-plate load from the source's current
repeat 9
  let level = levels[j]
  alterparam level = $&level
  reset
  ac lin 1 1e6 1e6
  let cs = mag(i(vcmtsrc))/(2*pi*1e6)
  let cbottom = mag(i(vxp))/(2*pi*1e6) - cs
  let level = levels[j]
  echo "cap_level $&j $&level $&cs $&cbottom"
  let j = j + 1
end
.endc
.end
