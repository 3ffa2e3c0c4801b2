vesh input_cm: held staircase and full-scale steps at input common mode cm
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice
.include ../netlist/bias_gen.spice
.include ../netlist/clock_gen.spice
.include ../netlist/ota_core.spice
.include ../netlist/switched_core.spice
.include ../netlist/vesh_th.spice
.include th_fixture.inc

* 12 cycles at 40 MS/s for the staircase and one more at -FS, then holds A (+FS) at 337.525 ns
* and B (-FS) at 401.025 ns, timed as in the settle testbench
ven EN 0 pwl(0 0 1n {vdd})
vck CK CKHOLD pulse(0 {vdd} 0 50p 50p 12.45n 25n 13)
vckhold CKHOLD 0 pwl(0 0 325n 0 325.05n {vdd} 337.5n {vdd} 337.55n 0
+ 388.5n 0 388.55n {vdd} 401n {vdd} 401.05n 0 451.5n 0 451.55n {vdd})

* staircase as in the function testbench, then -FS, +FS for A and -FS for B, each change in hold
.param cm=0.6
vsp SP 0 pwl(0 {cm-0.175}
+ 123n {cm-0.175} 123.5n {cm-0.125} 148n {cm-0.125} 148.5n {cm-0.075} 173n {cm-0.075} 173.5n {cm-0.025}
+ 198n {cm-0.025} 198.5n {cm+0.025} 223n {cm+0.025} 223.5n {cm+0.075} 248n {cm+0.075} 248.5n {cm+0.125}
+ 273n {cm+0.125} 273.5n {cm+0.175} 298n {cm+0.175} 298.5n {cm-0.2} 323n {cm-0.2} 323.5n {cm+0.2}
+ 387.6n {cm+0.2} 388.1n {cm-0.2})
vsn SN 0 pwl(0 {cm+0.175}
+ 123n {cm+0.175} 123.5n {cm+0.125} 148n {cm+0.125} 148.5n {cm+0.075} 173n {cm+0.075} 173.5n {cm+0.025}
+ 198n {cm+0.025} 198.5n {cm-0.025} 223n {cm-0.025} 223.5n {cm-0.075} 248n {cm-0.075} 248.5n {cm-0.125}
+ 273n {cm-0.125} 273.5n {cm-0.175} 298n {cm-0.175} 298.5n {cm+0.2} 323n {cm+0.2} 323.5n {cm-0.2}
+ 387.6n {cm-0.2} 388.1n {cm+0.2})

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(inp) v(inn) v(xdut.tp) v(xdut.tn)

.control
* start from zero, where the supply ramp begins, without an operating point
tran 20p 452n 0 50p uic

* input common mode at the end of track A, and the OTA inputs' common mode while A is held
let input_cm = 0.5*(v(inp) + v(inn))
let hold_input_cm = 0.5*(v(xdut.tp) + v(xdut.tn))
meas tran input_cm_v find input_cm at=337n
meas tran hold_input_cm_v find hold_input_cm at=347.525n

* held staircase against its levels, 10 ns after each hold edge
let vd = v(outp) - v(outn)
let worst = 0
let k = 4
foreach level -0.35 -0.25 -0.15 -0.05 0.05 0.15 0.25 0.35
  let tread = 22.525e-9 + k*25e-9
  meas tran held find vd at=$&tread
  let error = abs(held - $level)
  if error > worst
    let worst = error
  end
  unlet held
  let k = k + 1
end
let staircase_error_mv = 1000*worst
echo "staircase_error_mv = $&staircase_error_mv"

* full-scale steps, held value 10 ns after each hold edge against the value at 50 ns
meas tran a_early find vd at=347.525n
meas tran a_final find vd at=387.525n
meas tran b_early find vd at=411.025n
meas tran b_final find vd at=451.025n
let step_error_mv = 1000*max(abs(a_early - a_final), abs(b_early - b_final))
echo "step_error_mv = $&step_error_mv"
.endc
.end
