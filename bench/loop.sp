vesh loop: hold-state differential loop gain, broken at the OTA inputs
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice
.include ../netlist/bias_gen.spice
.include ../netlist/ota_core.spice

.param vstart=0 istart=0 vinj=0 iinj=0
.param tp_off=0 tn_off=0 cm_off=0 gp_off=0 gn_off=0

* supply, reference and trim 10, ramped up from zero in the transient
vdd VDD 0 pwl(0 {vstart} 10n {vdd})
ven EN 0 pwl(0 {vstart} 10n {vdd})
vtrim1 TRIM1 0 pwl(0 {vstart} 10n {vdd})
vtrim0 TRIM0 0 0
iref VDD IREF pwl(0 {istart} 10n 50u)
cref IREF 0 1p

* input at common mode through 100 ohm differential, ramped with the supply
vsp SP 0 pwl(0 {0.6*vstart/vdd} 10n 0.6)
vsn SN 0 pwl(0 {0.6*vstart/vdd} 10n 0.6)
rsp SP INP 50
rsn SN INN 50

* forty cycles at 40 MS/s from ideal phases, then hold. The phases are in hold at time zero,
* so the AC operating point is the hold state, and those high in hold ramp with the supply.
* The clock generator stays out because its latch has no reliable operating point at full supply,
* and 100 ohm stands for its drivers' output resistance.
vph1 PH1DRV 0 pulse(0 {vdd} 12.5n 50p 50p 12.2n 25n 40)
rph1drv PH1DRV PH1 100
vph1b PH1BDRV PH1BRAMP pulse(0 {-vdd} 12.5n 50p 50p 12.2n 25n 40)
rph1bdrv PH1BDRV PH1B 100
vph1bramp PH1BRAMP 0 pwl(0 {vstart} 10n {vdd})
vph1e PH1EDRV 0 pulse(0 {vdd} 12.5n 50p 50p 12.0n 25n 40)
rph1edrv PH1EDRV PH1E 100
vph2 PH2DRV PH2RAMP pulse(0 {-vdd} 12.3n 50p 50p 12.6n 25n 40)
rph2drv PH2DRV PH2 100
vph2ramp PH2RAMP 0 pwl(0 {vstart} 10n {vdd})
vph2b PH2BDRV 0 pulse(0 {vdd} 12.3n 50p 50p 12.6n 25n 40)
rph2bdrv PH2BDRV PH2B 100

* vesh_th wiring without the clock generator, with TP and TN cut from the OTA inputs
XSIP INP XP PH1 PH1B VDD 0 bootstrap_switch
XSIN INN XN PH1 PH1B VDD 0 bootstrap_switch
XSFP OUTP XP PH2 PH2B VDD 0 bootstrap_switch wsw=8u cboot_w=17u
XSFN OUTN XN PH2 PH2B VDD 0 bootstrap_switch wsw=8u cboot_w=17u
XSAMP XP XN TP TN OUTP OUTN VCMT PH1 PH1B PH1E VDD 0 sampler
XCORE GINP GINN OUTP OUTN VCMO PH1 PH1B PH2 PH2B VBP VBPC VBNC VBN VREFP VREFN VDD 0 ota_core
XBIAS IREF EN TRIM1 TRIM0 VCMT VCMO VBP VBPC VBNC VBN VREFP VREFN VDD 0 bias_gen
xloadp OUTP 0 cap_cmim w=18.2u l=18.2u
xloadn OUTN 0 cap_cmim w=18.2u l=18.2u

* break, OTA side first: voltage injection, then current injection
vbreakp GINN TP dc 0 ac {vinj}
vbreakn GINP TN dc 0 ac {-vinj}
ibreakp 0 TP dc 0 ac {iinj}
ibreakn 0 TN dc 0 ac {-iinj}

* DC paths for the nodes that float in hold, open at every frequency of interest.
* Each follows the node across its capacitor plus the settled difference, which is
* what the stored charge does, so the operating point needs no microvolt accuracy.
ltiep TP TIEP 1G
ltien TN TIEN 1G
ltiecm XCORE.VCMFB TIECM 1G
ltiegp XSFP.G TIEGP 1G
ltiegn XSFN.G TIEGN 1G
etiep TIEP 0 vol='v(xp) + tp_off'
etien TIEN 0 vol='v(xn) + tn_off'
etiecm TIECM 0 vol='v(vbn) - v(vcmo) + 0.5*(v(outp) + v(outn)) + cm_off'
etiegp TIEGP 0 vol='v(xsfp.bb) + gp_off'
etiegn TIEGN 0 vol='v(xsfn.bb) + gn_off'

.control
option reltol=1e-4 method=gear

* settle with the clock running, ending in hold
tran 20p 1040n 0 100p
let n = length(time) - 1
if time[n] < 1039e-9
  echo "error: the settling transient stopped early"
  quit 1
end
let t_outp = v(outp)[n]
let t_outn = v(outn)[n]
let t_tp = v(tp)[n]
let t_tn = v(tn)[n]
let t_cmfb = v(xcore.vcmfb)[n]
let t_xp = v(xp)[n]
let offset_tp = v(tp)[n] - v(xp)[n]
let offset_tn = v(tn)[n] - v(xn)[n]
let offset_cm = v(xcore.vcmfb)[n] - v(vbn)[n] + v(vcmo)[n] - 0.5*(v(outp)[n] + v(outn)[n])
let offset_gp = v(xsfp.g)[n] - v(xsfp.bb)[n]
let offset_gn = v(xsfn.g)[n] - v(xsfn.bb)[n]
let supply = v(vdd)[n]
echo "settled: outputs $&t_outp $&t_outn, top plates $&t_tp $&t_tn, VCMFB $&t_cmfb"
alterparam tp_off = $&offset_tp
alterparam tn_off = $&offset_tn
alterparam cm_off = $&offset_cm
alterparam gp_off = $&offset_gp
alterparam gn_off = $&offset_gn
alterparam vstart = $&supply
alterparam istart = 50u
reset

* operating point against the settled transient
op
let err = 0
let d = abs(v(outp) - tran1.t_outp)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(outn) - tran1.t_outn)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(tp) - tran1.t_tp)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(tn) - tran1.t_tn)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(xcore.vcmfb) - tran1.t_cmfb)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(xp) - tran1.t_xp)
let err = (d gt err) * d + (d le err) * err
let op_error_mv = 1000*err
echo "op_error_mv = $&op_error_mv"

* voltage injection
alterparam vinj = 0.5
reset
ac dec 40 1e4 1e10
let tv = -(v(tp) - v(tn))/(v(ginn) - v(ginp))

* current injection
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 40 1e4 1e10
let iy = -(i(vbreakp) - i(vbreakn))
let ti = (2 - iy)/iy

* loop gain by double injection
let loop_gain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac crossover when loop_db=0 fall=1
meas ac phase_at_crossover find loop_phase at=crossover
let dc_loop_db = loop_db[0]
let pm_deg = 180 + phase_at_crossover
let crossover_mhz = crossover/1e6
echo "dc_loop_db = $&dc_loop_db"
echo "crossover_mhz = $&crossover_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
