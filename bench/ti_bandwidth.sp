vesh ti_bandwidth: track bandwidth across Cs of each channel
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

* master clock at 80 MHz until channel A's third track, which is held for 15 ns, then channel B's
* Each channel has held once before, so its bootstrap capacitors are charged.
vck CK 0 pwl(0 0 2.5n 0 2.55n {vdd} 8.75n {vdd} 8.8n 0 15n 0 15.05n {vdd} 21.25n {vdd} 21.3n 0
+ 27.5n 0 27.55n {vdd} 33.75n {vdd} 33.8n 0 40n 0 40.05n {vdd} 46.25n {vdd} 46.3n 0
+ 52.5n 0 52.55n {vdd} 67.5n {vdd} 67.55n 0 73.75n 0 73.8n {vdd})
ven EN 0 pwl(0 0 1.5n 0 1.55n {vdd})

* 20 mV differential step 8 ns into each long track, up for channel A and back down for channel B
.param cm=0.6 step=20m
vsp SP 0 pwl(0 {cm} 60.525n {cm} 60.535n {cm + step/2} 81.775n {cm + step/2} 81.785n {cm})
vsn SN 0 pwl(0 {cm} 60.525n {cm} 60.535n {cm - step/2} 81.775n {cm - step/2} 81.785n {cm})

.option method=gear
.save v(xdut.xchana.xp) v(xdut.xchana.xn) v(xdut.tpa) v(xdut.tna)
+ v(xdut.xchanb.xp) v(xdut.xchanb.xn) v(xdut.tpb) v(xdut.tnb)

.control
tran 5p 86.8n 0 20p uic

* first-order time constant from the 20 % and 80 % crossings of the step across Cs
* The settled value is read 5 ns after the step, over 15 time constants.
let cs_a = v(xdut.xchana.xp) - v(xdut.tpa) - v(xdut.xchana.xn) + v(xdut.tna)
let cs_b = v(xdut.xchanb.xp) - v(xdut.tpb) - v(xdut.xchanb.xn) + v(xdut.tnb)
let channel = 0
let bw = vector(2)
while channel < 2
  if channel = 0
    let t_step = 60.525e-9
    let cs = cs_a
  else
    let t_step = 81.775e-9
    let cs = cs_b
  end
  let t_before = t_step - 0.05e-9
  let t_after = t_step + 5e-9
  meas tran v_before find cs at=$&t_before
  meas tran v_after find cs at=$&t_after
  let v20 = v_before + 0.2*(v_after - v_before)
  let v80 = v_before + 0.8*(v_after - v_before)
  if channel = 0
    meas tran t20 when cs=$&v20 rise=1 from=$&t_step
    meas tran t80 when cs=$&v80 rise=1 from=$&t_step
  else
    meas tran t20 when cs=$&v20 fall=1 from=$&t_step
    meas tran t80 when cs=$&v80 fall=1 from=$&t_step
  end
  let tau = (t80 - t20)/ln(4)
  let bw[channel] = 1/(2*pi*tau)/1e9
  let tau_ps = tau*1e12
  let step_mv = (v_after - v_before)*1000
  echo "channel $&channel: step $&step_mv mV across Cs, time constant $&tau_ps ps"
  unlet t20
  unlet t80
  let channel = channel + 1
end
let bw_a_ghz = bw[0]
let bw_b_ghz = bw[1]
let bw_ghz = bw_a_ghz
if bw_b_ghz < bw_ghz
  let bw_ghz = bw_b_ghz
end
echo "bw_a_ghz = $&bw_a_ghz"
echo "bw_b_ghz = $&bw_b_ghz"
echo "bw_ghz = $&bw_ghz"
.endc
.end
