vesh ti_staircase: held staircase through both channels at 80 MS/s
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice
.include ../netlist/bias_gen.spice
.include ../netlist/clock_gen.spice
.include ../netlist/ota_core.spice
.include ../netlist/switched_core.spice
.include ../netlist/sample_switch.spice
.include ../netlist/ti_clock.spice
.include ../netlist/vesh_ti.spice
.include ti_fixture.inc

* master clock, falling edges at 8.775 ns + k 12.5 ns
* Channel A holds first at 33.775 ns. The staircase starts at 208.775 ns (A), once the output
* common mode and VCMT have settled (see ti_timing), and alternates between the channels to
* 296.275 ns (B).
vck CK 0 pulse(0 {vdd} 2.5n 50p 50p 6.2n 12.5n)
ven EN 0 pwl(0 0 1.5n 0 1.55n {vdd})

* staircase, each level set 1 ns after the previous hold edge, before the next track starts
.param cm=0.6
vsp SP 0 pwl(0 {cm-0.175}
+ 209.775n {cm-0.175} 210.275n {cm-0.125}
+ 222.275n {cm-0.125} 222.775n {cm-0.075}
+ 234.775n {cm-0.075} 235.275n {cm-0.025}
+ 247.275n {cm-0.025} 247.775n {cm+0.025}
+ 259.775n {cm+0.025} 260.275n {cm+0.075}
+ 272.275n {cm+0.075} 272.775n {cm+0.125}
+ 284.775n {cm+0.125} 285.275n {cm+0.175})
vsn SN 0 pwl(0 {cm+0.175}
+ 209.775n {cm+0.175} 210.275n {cm+0.125}
+ 222.275n {cm+0.125} 222.775n {cm+0.075}
+ 234.775n {cm+0.075} 235.275n {cm+0.025}
+ 247.275n {cm+0.025} 247.775n {cm-0.025}
+ 259.775n {cm-0.025} 260.275n {cm-0.075}
+ 272.275n {cm-0.075} 272.775n {cm-0.125}
+ 284.775n {cm-0.125} 285.275n {cm-0.175})

.option method=gear klu
.save v(vdd) i(vdd) v(outap) v(outan) v(outbp) v(outbn) v(xdut.ph1e_a) v(xdut.ph1e_b)

.control
* no step limit while the circuit starts up, then 100 ps, given as the time step, from 195 ns
* A tmax set between stop and resume would not reach the resumed run, but nostepsizelimit does.
* delete all clears the stop, which would otherwise halt resume at once.
set nostepsizelimit
stop when time > 195n
tran 100p 306.5n uic
unset nostepsizelimit
delete all
resume
let half = vecmax(v(vdd))/2
let out_a = v(outap) - v(outan)
let out_b = v(outbp) - v(outbn)

* held output 10 ns after each hold edge, and the reset residue just before it
let levels = vector(8)
let levels[0] = -0.35
let levels[1] = -0.25
let levels[2] = -0.15
let levels[3] = -0.05
let levels[4] = 0.05
let levels[5] = 0.15
let levels[6] = 0.25
let levels[7] = 0.35
let worst_a = 0
let worst_b = 0
let residue = 0
let k = 0
let on_a = 1
while k < 8
  let edge = 208.775e-9 + k*12.5e-9
  let t_read = edge + 10e-9
  let t_end = edge - 0.1e-9
  let from = edge - 1e-9
  let level = levels[k]
  if on_a = 1
    meas tran t_ph1e when v(xdut.ph1e_a)=$&half fall=1 from=$&from
    meas tran held find out_a at=$&t_read
    meas tran left find out_a at=$&t_end
    let error = abs(held - levels[k])
    if error > worst_a
      let worst_a = error
    end
    echo "channel A level $&level held $&held, reset left $&left"
  else
    meas tran t_ph1e when v(xdut.ph1e_b)=$&half fall=1 from=$&from
    meas tran held find out_b at=$&t_read
    meas tran left find out_b at=$&t_end
    let error = abs(held - levels[k])
    if error > worst_b
      let worst_b = error
    end
    echo "channel B level $&level held $&held, reset left $&left"
  end
  if t_ph1e - edge > 1e-9
    echo "no hold edge of the expected channel at $&edge"
    let worst_a = 1
    let worst_b = 1
  end
  if abs(left) > residue
    let residue = abs(left)
  end
  unlet t_ph1e
  unlet held
  unlet left
  let on_a = 1 - on_a
  let k = k + 1
end
let error_a_mv = worst_a*1000
let error_b_mv = worst_b*1000
let reset_residue_mv = residue*1000
echo "error_a_mv = $&error_a_mv"
echo "error_b_mv = $&error_b_mv"
echo "reset_residue_mv = $&reset_residue_mv"

* supply power over the staircase, IREF included because it is drawn from VDD
meas tran supply_current avg i(vdd) from=208.775n to=296.275n
meas tran supply_voltage avg v(vdd) from=208.775n to=296.275n
let power_mw = -supply_current*supply_voltage*1000
echo "power_mw = $&power_mw"
.endc
.end
