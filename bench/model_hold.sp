vesh model hold: held transfer and settling at DC levels with 50 ns holds
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice
.include ../netlist/bias_gen.spice
.include ../netlist/clock_gen.spice
.include ../netlist/ota_core.spice
.include ../netlist/switched_core.spice
.include ../netlist/vesh_th.spice
.include th_fixture.inc

* 16 MS/s with the 40 MS/s track phase, hold edges at 12.525 ns + k 62.5 ns
ven EN 0 pwl(0 0 1n {vdd})
vck CK 0 pulse(0 {vdd} 0 50p 50p 12.45n 62.5n)

* six cycles at the common mode to start up, then one level a cycle from cycle 6
* Each level changes 1 ns before its track phase, after the settled read of the one before.
.param cm=0.6
.param l0=0 l1=0.42 l2=-0.42 l3=0.336 l4=-0.336 l5=0.252 l6=-0.252 l7=0.168 l8=-0.168 l9=0.084 l10=-0.084
vsp SP 0 pwl(0 {cm}
+ 436n {cm+l0/2} 436.5n {cm+l1/2} 498.5n {cm+l1/2} 499n {cm+l2/2} 561n {cm+l2/2} 561.5n {cm+l3/2}
+ 623.5n {cm+l3/2} 624n {cm+l4/2} 686n {cm+l4/2} 686.5n {cm+l5/2} 748.5n {cm+l5/2} 749n {cm+l6/2}
+ 811n {cm+l6/2} 811.5n {cm+l7/2} 873.5n {cm+l7/2} 874n {cm+l8/2} 936n {cm+l8/2} 936.5n {cm+l9/2}
+ 998.5n {cm+l9/2} 999n {cm+l10/2})
vsn SN 0 pwl(0 {cm}
+ 436n {cm-l0/2} 436.5n {cm-l1/2} 498.5n {cm-l1/2} 499n {cm-l2/2} 561n {cm-l2/2} 561.5n {cm-l3/2}
+ 623.5n {cm-l3/2} 624n {cm-l4/2} 686n {cm-l4/2} 686.5n {cm-l5/2} 748.5n {cm-l5/2} 749n {cm-l6/2}
+ 811n {cm-l6/2} 811.5n {cm-l7/2} 873.5n {cm-l7/2} 874n {cm-l8/2} 936n {cm-l8/2} 936.5n {cm-l9/2}
+ 998.5n {cm-l9/2} 999n {cm-l10/2})

* the sfdr testbench's tolerance, with a 100 ps step limit, which at ss_hot read every level
* within 1 uV of 60 ps in 80 % of the time
.option method=gear reltol=1e-4 klu
.save v(outp) v(outn)
.tran 10p 1062n 0 100p uic

.control
* start up at loose tolerances, then run at the deck's own from 370 ns, before the first level's track phase
* The transient is a dot card started with run, because options set at a stop reach a resumed
* run only through the deck's own analysis. A tran command copies the options when it starts,
* so resume would keep the loose ones.
option reltol=1e-3 trtol=30
stop when time > 370n
run
option reltol=1e-4 trtol=7
delete all
resume
let vd = v(outp) - v(outn)

* output at the hold edge, at the read instant and settled, for each level
* Echo prints six digits, so each output goes out in microvolts from its level.
let levels = vector(11)
let levels[1] = 0.42
let levels[2] = -0.42
let levels[3] = 0.336
let levels[4] = -0.336
let levels[5] = 0.252
let levels[6] = -0.252
let levels[7] = 0.168
let levels[8] = -0.168
let levels[9] = 0.084
let levels[10] = -0.084
let j = 0
while j < 11
  let edge = 12.525e-9 + (6 + j)*62.5e-9
  let tread = edge + 10e-9
  let tsettled = edge + 47.5e-9
  meas tran start find vd at=$&edge
  meas tran read find vd at=$&tread
  meas tran settled find vd at=$&tsettled
  let level = levels[j]
  let start_uv = 1e6*start
  let read_uv = 1e6*(read - level)
  let settled_uv = 1e6*(settled - level)
  echo "hold_level $&j $&level $&start_uv $&read_uv $&settled_uv"
  unlet start
  unlet read
  unlet settled
  let j = j + 1
end

* full-scale step waveform after its hold edge, 0.1 ns apart
let edge = 12.525e-9 + 7*62.5e-9
let j = 0
while j < 121
  let tpoint = edge + j*0.1e-9
  meas tran point find vd at=$&tpoint
  let offset = j*0.1e-9
  echo "step_point $&offset $&point"
  unlet point
  let j = j + 1
end
.endc
.end
