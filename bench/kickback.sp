vesh kickback: disturbance at the inputs on the track edge after a full-scale swing
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice
.include ../netlist/bias_gen.spice
.include ../netlist/clock_gen.spice
.include ../netlist/ota_core.spice
.include ../netlist/switched_core.spice
.include ../netlist/vesh_th.spice
.include th_fixture.inc

* 40 MS/s, track edges at k 25 ns
ven EN 0 pwl(0 0 1n {vdd})
vck CK 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)

* -FS to 190 ns, +FS to 240 ns, then -FS, each change in hold
* The track edges at 200 ns and 250 ns follow a held sample at the opposite full scale, and
* those at 225 ns and 275 ns one at the same full scale, which gives the reference charge.
.param cm=0.6
vsp SP 0 pwl(0 {cm-0.2} 190n {cm-0.2} 190.5n {cm+0.2} 240n {cm+0.2} 240.5n {cm-0.2})
vsn SN 0 pwl(0 {cm+0.2} 190n {cm+0.2} 190.5n {cm-0.2} 240n {cm-0.2} 240.5n {cm+0.2})

.option method=gear reltol=1e-4
.save v(sp) v(sn) v(inp) v(inn) v(clk) v(vdd) v(xdut.xswitched.xp) v(xdut.xswitched.xn)

.control
* limit the step to 20 ps to resolve the peak of the kick
tran 10p 290n 0 20p

* input errors against the source, and charge drawn through each 50 ohm
let half = 0.5*v(vdd)[length(time) - 1]
let error_p = v(inp) - v(sp)
let error_n = v(inn) - v(sn)
let error_dm = error_p - error_n
let error_cm = 0.5*(error_p + error_n)
let abs_dm = abs(error_dm)
let charge_p = integ((v(sp) - v(inp))/50)
let charge_n = integ((v(sn) - v(inn))/50)

* worst disturbance and recovery over the two swings
set peak_p = 0
set peak_n = 0
set peak_dm = 0
set peak_cm = 0
set recovery = 0
foreach start 199e-9 249e-9
  meas tran edge when v(clk)=half rise=1 from=$start
  let stop = edge + 12e-9
  meas tran max_p max error_p from=$&edge to=$&stop
  meas tran min_p min error_p from=$&edge to=$&stop
  meas tran max_n max error_n from=$&edge to=$&stop
  meas tran min_n min error_n from=$&edge to=$&stop
  meas tran max_dm max abs_dm from=$&edge to=$&stop
  meas tran max_cm max error_cm from=$&edge to=$&stop
  meas tran min_cm min error_cm from=$&edge to=$&stop
  meas tran back when abs_dm=0.39e-3 fall=last from=$&edge to=$&stop
  meas tran residual find abs_dm at=$&stop
  let p = 1000*max(abs(max_p), abs(min_p))
  let n = 1000*max(abs(max_n), abs(min_n))
  let dm = 1000*max_dm
  let cm = 1000*max(abs(max_cm), abs(min_cm))
  let ns = 1e9*(back - edge)
  if residual > 0.39e-3
    let ns = 1e9*(stop - edge)
    echo "not back within 0.39 mV by the end of track"
  end
  echo "track edge at $&edge: INP $&p mV, INN $&n mV, differential $&dm mV, common mode $&cm mV, back in $&ns ns"
  if p > $peak_p
    set peak_p = $&p
  end
  if n > $peak_n
    set peak_n = $&n
  end
  if dm > $peak_dm
    set peak_dm = $&dm
  end
  if cm > $peak_cm
    set peak_cm = $&cm
  end
  if ns > $recovery
    set recovery = $&ns
  end
  unlet edge max_p min_p max_n min_n max_dm max_cm min_cm back residual
end
let kick_inp_mv = $peak_p
let kick_inn_mv = $peak_n
let kick_dm_mv = $peak_dm
let kick_cm_mv = $peak_cm
let recovery_ns = $recovery
echo "kick_inp_mv = $&kick_inp_mv"
echo "kick_inn_mv = $&kick_inn_mv"
echo "kick_dm_mv = $&kick_dm_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "recovery_ns = $&recovery_ns"

* sampled capacitance per side, from the charge over each track phase against the reference
* phase with the same source, divided by the difference of the bottom plate's starting voltage
let cap_p = 0
let cap_n = 0
foreach start 199e-9 249e-9
  let reference = $start + 25e-9
  meas tran edge when v(clk)=half rise=1 from=$start
  meas tran edge_ref when v(clk)=half rise=1 from=$&reference
  let stop = edge + 12e-9
  let stop_ref = edge_ref + 12e-9
  meas tran q0_p find charge_p at=$&edge
  meas tran q1_p find charge_p at=$&stop
  meas tran q0_n find charge_n at=$&edge
  meas tran q1_n find charge_n at=$&stop
  meas tran r0_p find charge_p at=$&edge_ref
  meas tran r1_p find charge_p at=$&stop_ref
  meas tran r0_n find charge_n at=$&edge_ref
  meas tran r1_n find charge_n at=$&stop_ref
  meas tran plate_p find v(xdut.xswitched.xp) at=$&edge
  meas tran plate_n find v(xdut.xswitched.xn) at=$&edge
  meas tran plate_ref_p find v(xdut.xswitched.xp) at=$&edge_ref
  meas tran plate_ref_n find v(xdut.xswitched.xn) at=$&edge_ref
  let cap_p = cap_p + 0.5*((q1_p - q0_p) - (r1_p - r0_p))/(plate_ref_p - plate_p)
  let cap_n = cap_n + 0.5*((q1_n - q0_n) - (r1_n - r0_n))/(plate_ref_n - plate_n)
  unlet edge edge_ref q0_p q1_p q0_n q1_n r0_p r1_p r0_n r1_n plate_p plate_n plate_ref_p plate_ref_n
end
let sampled_cap_p_pf = 1e12*cap_p
let sampled_cap_n_pf = 1e12*cap_n
echo "sampled_cap_p_pf = $&sampled_cap_p_pf"
echo "sampled_cap_n_pf = $&sampled_cap_n_pf"
.endc
.end
