vesh cm_loop: common-mode loop gain, broken at the CMFB strap, in hold and in track
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice
.include ../netlist/bias_gen.spice
.include ../netlist/ota_core.spice
.include ../netlist/switched_core.spice
.include hold_fixture.inc

.param vinj=0 iinj=0 gip_off=0 gin_off=0

* DC paths for the input switches' gates, which float in track, made as in the fixture
ltiegip xdut.xsip.g TIEGIP 1G
ltiegin xdut.xsin.g TIEGIN 1G
etiegip TIEGIP 0 vol='v(xdut.xsip.bb) + gip_off'
etiegin TIEGIN 0 vol='v(xdut.xsin.bb) + gin_off'

* top plates on the OTA inputs, as in vesh_th
vjoinp OTAN TP 0
vjoinn OTAP TN 0

* injections at the strap from VCMFB to the sinks' gates VCMFBG, across it (voltage) and into the gates (current)
ivcm xdut.xcore.vcmfb xdut.xcore.vcmfbg dc 0 ac {vinj}
iicm 0 xdut.xcore.vcmfbg dc 0 ac {iinj}

* replica of the strap, whose impedance turns the injected current into a series voltage
xstrapref RSTRAP 0 0 rsil w=1u l=0.5u
istrapref 0 RSTRAP dc 0 ac 1

* KLU for the transient and the small-signal runs alike; no .noise runs here
.option klu

.control
option reltol=1e-4 method=gear
set worst_pm = 1000
set worst_op = 0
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

  * settle with the clock running, ending in the state under test, with the step limit
  * and the 10 Gohm shunts of loop
  * The 50 ps limit holds in the last 100 ns only, as in loop.
  option rshunt=1e10
  set nostepsizelimit
  stop when time > 430n
  tran 50p 530n
  unset nostepsizelimit
  delete all
  resume
  let n = length(time) - 1
  if time[n] < 529e-9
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
  let settled = v(xdut.xcore.vcmfb)[n]
  set t_cmfb = "$&settled"
  let settled = v(xdut.xcore.vcmfbg)[n]
  set t_cmfbg = "$&settled"
  let offset_tp = v(tp)[n] - v(xdut.xp)[n]
  let offset_tn = v(tn)[n] - v(xdut.xn)[n]
  let offset_cm = v(xdut.xcore.vcmfb)[n] - v(vbn)[n] + v(vcmo)[n] - 0.5*(v(outp)[n] + v(outn)[n])
  let offset_gip = v(xdut.xsip.g)[n] - v(xdut.xsip.bb)[n]
  let offset_gin = v(xdut.xsin.g)[n] - v(xdut.xsin.bb)[n]
  let offset_gfp = v(xdut.xsfp.g)[n] - v(xdut.xsfp.bb)[n]
  let offset_gfn = v(xdut.xsfn.g)[n] - v(xdut.xsfn.bb)[n]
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
  let d = abs(v(xdut.xcore.vcmfb) - $t_cmfb)
  let err = (d gt err) * d + (d le err) * err
  let d = abs(v(xdut.xcore.vcmfbg) - $t_cmfbg)
  let err = (d gt err) * d + (d le err) * err
  echo "state $state operating point error $&err V"
  set op_state = "$&err"
  if $op_state > $worst_op
    set worst_op = $op_state
  end

  * series voltage injection
  alterparam vinj = 1
  reset
  option rshunt=1e9
  ac dec 40 1e3 1e10
  let tv = -(v(xdut.xcore.vcmfbg) - v(rstrap))/v(xdut.xcore.vcmfbg)
  set tv_plot = $curplot

  * current injection
  alterparam vinj = 0
  alterparam iinj = 1
  reset
  option rshunt=1e9
  ac dec 40 1e3 1e10
  let iy = (v(xdut.xcore.vcmfb) - v(xdut.xcore.vcmfbg))/v(rstrap)
  let ti = -iy/(iy + 1)

  * loop gain by double injection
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
