vesh ti_timing: sampling instant, margin to PH1E and channel timing difference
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
* EN rises before the first rising edge, so channel A holds first at 33.775 ns and channel B at
* 46.275 ns. Each channel's first hold charges its bootstrap capacitors, so the edges read are the
* second ones, 58.775 ns (A) and 71.275 ns (B).
vck CK 0 pulse(0 {vdd} 2.5n 50p 50p 6.2n 12.5n)
ven EN 0 pwl(0 0 1.5n 0 1.55n {vdd})

* differential ramp of the full-scale peak slope through zero at each hold edge, sign sense
* It runs from 7 ns before the edge, so the whole track phase sees it, and returns while neither channel tracks.
.param cm=0.6 slope=45.5e6 sense=1 lead=7n lag=1.5n
vsp SP 0 pwl(0 {cm}
+ 26.775n {cm - sense*slope*lead/2} 35.275n {cm + sense*slope*lag/2}
+ 39.275n {cm - sense*slope*lead/2} 47.775n {cm + sense*slope*lag/2}
+ 51.775n {cm - sense*slope*lead/2} 60.275n {cm + sense*slope*lag/2}
+ 64.275n {cm - sense*slope*lead/2} 72.775n {cm + sense*slope*lag/2})
vsn SN 0 pwl(0 {cm}
+ 26.775n {cm + sense*slope*lead/2} 35.275n {cm - sense*slope*lag/2}
+ 39.275n {cm + sense*slope*lead/2} 47.775n {cm - sense*slope*lag/2}
+ 51.775n {cm + sense*slope*lead/2} 60.275n {cm - sense*slope*lag/2}
+ 64.275n {cm + sense*slope*lead/2} 72.775n {cm - sense*slope*lag/2})

.option method=gear reltol=1e-4
.save v(vdd) v(mclk) v(xdut.xshared.sg) v(xdut.ph1e_a) v(xdut.ph1e_b) v(xdut.vcmt)
+ v(outap) v(outan) v(outbp) v(outbn)
+ @n.xdut.xchana.xsamp.xtopp.nsg13_lv_nmos[vth] @n.xdut.xchanb.xsamp.xtopp.nsg13_lv_nmos[vth]

.control
* step limit, checked against half of it
let tmax = 20e-12
let run = 0
while run < 2
  if run = 1
    alterparam sense=-1
    reset
  end
  tran 5p 81.5n 0 $&tmax uic
  let half = vecmax(v(vdd))/2

  * each channel's hold edge, the tracking channel's PH1E and the shared gate
  * Both switches are NMOS with their sources at VCMT, so each opens as its gate passes VCMT
  * plus the threshold of the tracking channel's top-plate switch, read 0.5 ns before the edge.
  let margin = 1
  let held = vector(2)
  let channel = 0
  while channel < 2
    if channel = 0
      let edge = 58.775e-9
      let t_vth = edge - 0.5e-9
      meas tran vth find @n.xdut.xchana.xsamp.xtopp.nsg13_lv_nmos[vth] at=$&t_vth
      let t_read = edge + 10e-9
      let out_a = v(outap) - v(outan)
      meas tran out find out_a at=$&t_read
    else
      let edge = 71.275e-9
      let t_vth = edge - 0.5e-9
      meas tran vth find @n.xdut.xchanb.xsamp.xtopp.nsg13_lv_nmos[vth] at=$&t_vth
      let t_read = edge + 10e-9
      let out_b = v(outbp) - v(outbn)
      meas tran out find out_b at=$&t_read
    end
    meas tran vcmt find v(xdut.vcmt) at=$&t_vth
    let level = vcmt + vth
    let from = edge - 1e-9
    meas tran t_mclk when v(mclk)=$&half fall=1 from=$&from
    meas tran t_shared when v(xdut.xshared.sg)=$&level fall=1 from=$&from
    if channel = 0
      meas tran t_ph1e when v(xdut.ph1e_a)=$&level fall=1 from=$&from
    else
      meas tran t_ph1e when v(xdut.ph1e_b)=$&level fall=1 from=$&from
    end
    let shared_ps = (t_shared - t_mclk)*1e12
    let ph1e_ps = (t_ph1e - t_mclk)*1e12
    let gap = t_ph1e - t_shared
    echo "run $&run channel $&channel: level $&level V, shared gate $&shared_ps ps and PH1E $&ph1e_ps ps after MCLK, held $&out V"
    if gap < margin
      let margin = gap
    end
    let held[channel] = out
    unlet out
    unlet t_shared
    unlet t_ph1e
    unlet vth
    unlet vcmt
    let channel = channel + 1
  end

  * keep the figures across the second run, which starts a new plot
  let held_a = held[0]
  let held_b = held[1]
  if run = 0
    set held_a_rising = "$&held_a"
    set held_b_rising = "$&held_b"
    set margin_rising = "$&margin"
  else
    set held_a_falling = "$&held_a"
    set held_b_falling = "$&held_b"
    set margin_falling = "$&margin"
  end
  let run = run + 1
end

* equivalent delay of each channel behind the falling edge of MCLK at the source
* The held output's gain is one within the OTA's finite-gain error, about 1e-4.
let slope = 45.5e6
let delay_a_ps = -($held_a_rising - $held_a_falling)/(2*slope)*1e12
let delay_b_ps = -($held_b_rising - $held_b_falling)/(2*slope)*1e12
let skew_ps = delay_a_ps - delay_b_ps
let skew_abs_ps = abs(skew_ps)
let margin_ps = $margin_rising*1e12
if $margin_falling < $margin_rising
  let margin_ps = $margin_falling*1e12
end
echo "delay_a_ps = $&delay_a_ps"
echo "delay_b_ps = $&delay_b_ps"
echo "skew_ps = $&skew_ps"
echo "skew_abs_ps = $&skew_abs_ps"
echo "margin_ps = $&margin_ps"
.endc
.end
