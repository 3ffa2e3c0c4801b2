vesh function: held staircase at 40 MS/s
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice
.include ../netlist/bias_gen.spice
.include ../netlist/clock_gen.spice
.include ../netlist/ota_core.spice
.include ../netlist/switched_core.spice
.include ../netlist/vesh_th.spice
.include th_fixture.inc

* clock, high for duty times 25 ns, hold edges at duty 25 ns + 25 ps + k 25 ns, four cycles to start up
.param duty=0.5
.csparam duty={duty}
ven EN 0 pwl(0 0 1n {vdd})
vck CK 0 pulse(0 {vdd} 0 50p 50p {duty*25n-50p} 25n)

* staircase, each step just after the read and before the next track phase
* The steps fall 23 ns into each period, so a duty above 0.51 would move the read past them.
.param cm=0.6
vsp SP 0 pwl(0 {cm-0.175}
+ 123n {cm-0.175} 123.5n {cm-0.125} 148n {cm-0.125} 148.5n {cm-0.075} 173n {cm-0.075} 173.5n {cm-0.025}
+ 198n {cm-0.025} 198.5n {cm+0.025} 223n {cm+0.025} 223.5n {cm+0.075} 248n {cm+0.075} 248.5n {cm+0.125}
+ 273n {cm+0.125} 273.5n {cm+0.175})
vsn SN 0 pwl(0 {cm+0.175}
+ 123n {cm+0.175} 123.5n {cm+0.125} 148n {cm+0.125} 148.5n {cm+0.075} 173n {cm+0.075} 173.5n {cm+0.025}
+ 198n {cm+0.025} 198.5n {cm-0.025} 223n {cm-0.025} 223.5n {cm-0.075} 248n {cm-0.075} 248.5n {cm-0.125}
+ 273n {cm-0.125} 273.5n {cm-0.175})

.option method=gear reltol=1e-4 klu
.save v(outp) v(outn) v(inp) v(inn)

.control
* start from zero, where the supply ramp begins, without an operating point
tran 20p 300n 0 100p uic

* held output against the level, 10 ns after each hold edge
let vd = v(outp) - v(outn)
let worst = 0
let worst_residue = 0
let k = 4
foreach level -0.35 -0.25 -0.15 -0.05 0.05 0.15 0.25 0.35
  let tread = duty*25e-9 + 10.025e-9 + k*25e-9
  meas tran held find vd at=$&tread
  let error = abs(held - $level)
  echo "sample $&k level $level held $&held"
  if error > worst
    let worst = error
  end
  unlet held

  * output difference left by the reset just before the hold edge
  let tend = tread - 10.1e-9
  meas tran residue find vd at=$&tend
  if abs(residue) > worst_residue
    let worst_residue = abs(residue)
  end
  unlet residue
  let k = k + 1
end
let max_error_mv = worst*1000
let reset_residue_mv = worst_residue*1000
echo "max_error_mv = $&max_error_mv"
echo "reset_residue_mv = $&reset_residue_mv"
.endc
.end
