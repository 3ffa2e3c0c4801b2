vesh cm_loop: common-mode loop gain, broken at the CMFB control node, in hold and in track
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice
.include ../netlist/bias_gen.spice

* state 0 ends the transient in hold, state 1 in track
.param state=0 vstart=0 istart=0 vinj=0 iinj=0
.param tp_off=0 tn_off=0 cm_off=0 gip_off=0 gin_off=0 gfp_off=0 gfn_off=0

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

* forty cycles at 40 MS/s from ideal phases, ending in the state under test, which is also
* the level at time zero and so the AC operating point. Each phase ramps with the supply to
* its level at time zero. The clock generator stays out
* because its latch has no reliable operating point at full supply, and 100 ohm stands for
* its drivers' output resistance.
vph1 PH1DRV PH1RAMP pulse(0 {(1-2*state)*vdd} {12.5n+state*12.25n} 50p 50p {12.2n+state*0.55n} 25n 40)
rph1drv PH1DRV PH1 100
vph1ramp PH1RAMP 0 pwl(0 {state*vstart} 10n {state*vdd})
vph1b PH1BDRV PH1BRAMP pulse(0 {(2*state-1)*vdd} {12.5n+state*12.25n} 50p 50p {12.2n+state*0.55n} 25n 40)
rph1bdrv PH1BDRV PH1B 100
vph1bramp PH1BRAMP 0 pwl(0 {(1-state)*vstart} 10n {(1-state)*vdd})
vph1e PH1EDRV PH1ERAMP pulse(0 {(1-2*state)*vdd} {12.5n+state*12.05n} 50p 50p {12.0n+state*0.95n} 25n 40)
rph1edrv PH1EDRV PH1E 100
vph1eramp PH1ERAMP 0 pwl(0 {state*vstart} 10n {state*vdd})
vph2 PH2DRV PH2RAMP pulse(0 {(2*state-1)*vdd} {12.3n+state*12.65n} 50p 50p {12.6n-state*0.25n} 25n 40)
rph2drv PH2DRV PH2 100
vph2ramp PH2RAMP 0 pwl(0 {(1-state)*vstart} 10n {(1-state)*vdd})
vph2b PH2BDRV PH2BRAMP pulse(0 {(1-2*state)*vdd} {12.3n+state*12.65n} 50p 50p {12.6n-state*0.25n} 25n 40)
rph2bdrv PH2BDRV PH2B 100
vph2bramp PH2BRAMP 0 pwl(0 {state*vstart} 10n {state*vdd})

* vesh_th wiring without the clock generator, ota_core wiring with VCMFB cut
XSIP INP XP PH1 PH1B VDD 0 bootstrap_switch
XSIN INN XN PH1 PH1B VDD 0 bootstrap_switch
XSFP OUTP XP PH2 PH2B VDD 0 bootstrap_switch wsw=8u cboot_w=17u
XSFN OUTN XN PH2 PH2B VDD 0 bootstrap_switch wsw=8u cboot_w=17u
XSAMP XP XN TP TN OUTP OUTN VCMT PH1 PH1B PH1E VDD 0 sampler
XOTA TN TP OUTP OUTN CMFBY VBP VBPC VBNC VBN VREFP VREFN VDD 0 ota
XCMFB OUTP OUTN CMFBX VCMO VBN PH1 PH1B PH2 PH2B VDD 0 cmfb
XBIAS IREF EN TRIM1 TRIM0 VCMT VCMO VBP VBPC VBNC VBN VREFP VREFN VDD 0 bias_gen
xloadp OUTP 0 cap_cmim w=18.2u l=18.2u
xloadn OUTN 0 cap_cmim w=18.2u l=18.2u

* break, OTA side first: voltage injection, then current injection
vbreak CMFBY CMFBX dc 0 ac {vinj}
ibreak 0 CMFBX dc 0 ac {iinj}

* DC paths for the nodes that float in either state, open at every frequency of interest.
* Each follows the node across its capacitor plus the settled difference, as stored charge does.
ltiep TP TIEP 1G
ltien TN TIEN 1G
ltiecm CMFBX TIECM 1G
ltiegip XSIP.G TIEGIP 1G
ltiegin XSIN.G TIEGIN 1G
ltiegfp XSFP.G TIEGFP 1G
ltiegfn XSFN.G TIEGFN 1G
etiep TIEP 0 vol='v(xp) + tp_off'
etien TIEN 0 vol='v(xn) + tn_off'
etiecm TIECM 0 vol='0.5*(v(outp) + v(outn)) + cm_off'
etiegip TIEGIP 0 vol='v(xsip.bb) + gip_off'
etiegin TIEGIN 0 vol='v(xsin.bb) + gin_off'
etiegfp TIEGFP 0 vol='v(xsfp.bb) + gfp_off'
etiegfn TIEGFN 0 vol='v(xsfn.bb) + gfn_off'

.control
option reltol=1e-4 method=gear
set worst_pm = 1000
set worst_op = 0
let run = 0
foreach state 0 1
  alterparam state = $state
  alterparam vstart = 0
  alterparam istart = 0
  alterparam vinj = 0
  alterparam iinj = 0
  alterparam tp_off = 0
  alterparam tn_off = 0
  alterparam cm_off = 0
  alterparam gip_off = 0
  alterparam gin_off = 0
  alterparam gfp_off = 0
  alterparam gfn_off = 0
  reset

  * settle with the clock running, ending in the state under test
  tran 20p 1030n 0 100p
  let n = length(time) - 1
  if time[n] < 1029e-9
    echo "error: the settling transient stopped early"
    quit 1
  end
  let settled = v(outp)[n]
  set t_outp = "$&settled"
  let settled = v(outn)[n]
  set t_outn = "$&settled"
  let settled = v(tp)[n]
  set t_tp = "$&settled"
  let settled = v(tn)[n]
  set t_tn = "$&settled"
  let settled = v(cmfbx)[n]
  set t_cmfb = "$&settled"
  let offset_tp = v(tp)[n] - v(xp)[n]
  let offset_tn = v(tn)[n] - v(xn)[n]
  let offset_cm = v(cmfbx)[n] - 0.5*(v(outp)[n] + v(outn)[n])
  let offset_gip = v(xsip.g)[n] - v(xsip.bb)[n]
  let offset_gin = v(xsin.g)[n] - v(xsin.bb)[n]
  let offset_gfp = v(xsfp.g)[n] - v(xsfp.bb)[n]
  let offset_gfn = v(xsfn.g)[n] - v(xsfn.bb)[n]
  let supply = v(vdd)[n]
  echo "state $state settled: outputs $t_outp $t_outn, top plates $t_tp $t_tn, VCMFB $t_cmfb"
  alterparam tp_off = $&offset_tp
  alterparam tn_off = $&offset_tn
  alterparam cm_off = $&offset_cm
  alterparam gip_off = $&offset_gip
  alterparam gin_off = $&offset_gin
  alterparam gfp_off = $&offset_gfp
  alterparam gfn_off = $&offset_gfn
  alterparam vstart = $&supply
  alterparam istart = 50u
  reset

  * operating point against the settled transient
  * Shunts of 1 Gohm let it converge at ss_hot. They lie far above every impedance of the
  * loop near its crossover, so the margin is unchanged. Each reset restores the
  * configuration's 1 Tohm, so every analysis below sets them again.
  option rshunt=1e9
  op
  let err = 0
  let d = abs(v(outp) - $t_outp)
  let err = (d gt err) * d + (d le err) * err
  let d = abs(v(outn) - $t_outn)
  let err = (d gt err) * d + (d le err) * err
  let d = abs(v(tp) - $t_tp)
  let err = (d gt err) * d + (d le err) * err
  let d = abs(v(tn) - $t_tn)
  let err = (d gt err) * d + (d le err) * err
  let d = abs(v(cmfbx) - $t_cmfb)
  let err = (d gt err) * d + (d le err) * err
  echo "state $state operating point error $&err V"
  set op_state = "$&err"
  if $op_state > $worst_op
    set worst_op = $op_state
  end

  * voltage injection
  alterparam vinj = 1
  reset
  option rshunt=1e9
  ac dec 40 1e3 1e10
  let tv = -v(cmfbx)/v(cmfby)
  set tv_plot = $curplot

  * current injection
  alterparam vinj = 0
  alterparam iinj = 1
  reset
  option rshunt=1e9
  ac dec 40 1e3 1e10
  let iy = -i(vbreak)
  let ti = (1 - iy)/iy
  let loop_gain = ({$tv_plot}.tv*ti - 1)/({$tv_plot}.tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  meas ac crossover when loop_db=0 fall=1
  meas ac phase_at_crossover find loop_phase at=crossover
  let dc_db = loop_db[0]
  let pm = 180 + phase_at_crossover
  let crossover_mhz = crossover/1e6
  echo "state $state: DC loop gain $&dc_db dB, crossover $&crossover_mhz MHz, phase margin $&pm deg"
  set pm_state = "$&pm"
  if $pm_state < $worst_pm
    set worst_pm = $pm_state
  end
end
let op_error_mv = 1000*$worst_op
let pm_deg = $worst_pm
echo "op_error_mv = $&op_error_mv"
echo "pm_deg = $&pm_deg"
.endc
.end
