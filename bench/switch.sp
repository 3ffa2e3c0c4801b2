* bootstrap_switch on resistance and stress
.include ../netlist/bootstrap_switch.spice
.include ../netlist/clock_gen.spice

* supplies, ramped so the operating point is found with everything at 0 V
Vdd VDD 0 PWL(0 0 1n {vdd})

* clock through 50 ohm, 50 ps edges, high tracks
Vclk CLKS 0 PULSE(0 {vdd} 0 50p 50p 12.45n 25n)
Rclk CLKS CLK 50
Ven EN 0 PWL(0 0 1n {vdd})
Xclk CLK EN PH1 PH1B PH1E PH1EB PH2 PH2B VDD 0 clock_gen

* input switch from a 50 ohm source onto the bottom plate of Cs
* the top plate sits on a source, as on the OTA's virtual ground in hold
Vin INS 0 0.6
Rin INS IN 50
Xin IN XP PH1 PH1B VDD 0 bootstrap_switch
Xcs VTOP XP cap_cmim w=25.82u l=25.82u
Vtop VTOP 0 0.45

* PH2 switch from the OTA output stand-in with its DAC and wiring load
Vout OUTS 0 0.6
Rout OUTS OUTP 10
Cout OUTP 0 0.65p
Xfb OUTP XP PH2 PH2B VDD 0 bootstrap_switch wsw=8u cboot_w=17u

* probe current, drawn through whichever switch is on
Iprobe XP 0 200u

.options method=gear reltol=1e-5 abstol=1e-12 vntol=1e-7
.tran 2p 76n

.control
set probe = 200e-6
let lin_levels = vector(5)
let lin_levels[0] = 0.37
let lin_levels[1] = 0.485
let lin_levels[2] = 0.6
let lin_levels[3] = 0.715
let lin_levels[4] = 0.83
let lout_levels = vector(5)
let lout_levels[0] = 0.77
let lout_levels[1] = 0.67
let lout_levels[2] = 0.57
let lout_levels[3] = 0.47
let lout_levels[4] = 0.37
let ron_in = vector(5)
let ron_fb = vector(5)
let ratio_in = vector(5)
let ratio_fb = vector(5)
let vmax = vector(5)
let over = vector(5)

let k = 0
repeat 5
  * set the levels, opposite on the two sides to stress the off switch
  let vin_src = lin_levels[k] + $probe * 50
  let vout_src = lout_levels[k]
  alter vin dc = $&vin_src
  alter vout dc = $&vout_src
  tran 2p 76n
  linearize v(in) v(xp) v(outp) v(vdd) v(ph1) v(ph1b) v(ph2) v(ph2b) v(xin.g) v(xin.bt) v(xin.bb) v(xin.z) v(xin.t) v(xfb.g) v(xfb.bt) v(xfb.bb) v(xfb.z) v(xfb.t)

  * read Ron at the end of track and of hold in the third cycle
  meas tran vin_t find v(in) at=62n
  meas tran vxp_t find v(xp) at=62n
  meas tran vout_h find v(outp) at=74.5n
  meas tran vxp_h find v(xp) at=74.5n
  meas tran vg_in find v(xin.g) at=62n
  meas tran vg_fb find v(xfb.g) at=74.5n
  meas tran vsupply find v(vdd) at=62n
  let ron_in[k] = (vin_t - vxp_t) / $probe
  let ron_fb[k] = (vout_h - vxp_h) / $probe
  let ratio_in[k] = (vg_in - vin_t) / vsupply
  let ratio_fb[k] = (vg_fb - vout_h) / vsupply

  * gather every gate and drain pair that the boost can stress
  let s1 = v(xin.g) - v(in)
  let s2 = v(xin.g) - v(xp)
  let s3 = abs(v(in) - v(xp))
  let s4 = v(xin.bt) - v(xin.z)
  let s5 = abs(v(xin.g) - v(xin.t))
  let s6 = abs(v(xin.g) - v(vdd))
  let s7 = abs(v(xin.bt) - v(vdd))
  let s8 = abs(v(xin.g) - v(xin.bb))
  let s9 = abs(v(xin.g) - v(xin.z))
  let s10 = abs(v(xin.bt) - v(xin.g))
  let s11 = v(xfb.g) - v(outp)
  let s12 = v(xfb.g) - v(xp)
  let s13 = abs(v(outp) - v(xp))
  let s14 = v(xfb.bt) - v(xfb.z)
  let s15 = abs(v(xfb.g) - v(xfb.t))
  let s16 = abs(v(xfb.g) - v(vdd))
  let s17 = abs(v(xfb.bt) - v(vdd))
  let s18 = abs(v(xfb.g) - v(xfb.bb))
  let s19 = abs(v(xfb.g) - v(xfb.z))
  let s20 = abs(v(xfb.bt) - v(xfb.g))
  * take the worst pair point by point, max(a, b) = (a + b + |a - b|) / 2
  let worst = s1
  let worst = (worst + s2 + abs(worst - s2)) / 2
  let worst = (worst + s3 + abs(worst - s3)) / 2
  let worst = (worst + s4 + abs(worst - s4)) / 2
  let worst = (worst + s5 + abs(worst - s5)) / 2
  let worst = (worst + s6 + abs(worst - s6)) / 2
  let worst = (worst + s7 + abs(worst - s7)) / 2
  let worst = (worst + s8 + abs(worst - s8)) / 2
  let worst = (worst + s9 + abs(worst - s9)) / 2
  let worst = (worst + s10 + abs(worst - s10)) / 2
  let worst = (worst + s11 + abs(worst - s11)) / 2
  let worst = (worst + s12 + abs(worst - s12)) / 2
  let worst = (worst + s13 + abs(worst - s13)) / 2
  let worst = (worst + s14 + abs(worst - s14)) / 2
  let worst = (worst + s15 + abs(worst - s15)) / 2
  let worst = (worst + s16 + abs(worst - s16)) / 2
  let worst = (worst + s17 + abs(worst - s17)) / 2
  let worst = (worst + s18 + abs(worst - s18)) / 2
  let worst = (worst + s19 + abs(worst - s19)) / 2
  let worst = (worst + s20 + abs(worst - s20)) / 2

  * steady windows start 2 ns after each clock edge, when every phase has switched
  let cycle = (time ge 50n) * (time lt 75n)
  let steady = (time ge 52n) * (time le 62.3n) + (time ge 64.5n) * (time le 74.8n)
  let vmax[k] = vecmax(worst * steady)
  let above = (worst gt (1.1 * vsupply)) * cycle
  let over[k] = mean(above) * length(above) * 2e-3
  let ron_in_k = ron_in[k]
  let ron_fb_k = ron_fb[k]
  let ratio_in_k = ratio_in[k]
  let ratio_fb_k = ratio_fb[k]
  let vmax_k = vmax[k]
  let over_k = over[k]
  echo "level $&k: Ron $&ron_in_k and $&ron_fb_k ohm, boost $&ratio_in_k and $&ratio_fb_k VDD, stress $&vmax_k V, $&over_k ns over"
  let k = k + 1
end

* worst over the levels, Ron change against the smallest
let ron_in_max = vecmax(ron_in)
let ron_in_min = vecmin(ron_in)
let ron_in_var = (ron_in_max - ron_in_min) / ron_in_min * 100
let ron_fb_max = vecmax(ron_fb)
let boost_in = vecmin(ratio_in)
let boost_fb = vecmin(ratio_fb)
let cboot_in = boost_in / (1 - boost_in)
let cboot_fb = boost_fb / (1 - boost_fb)
let vmax_all = vecmax(vmax)
let vmax_excess = (vmax_all - vsupply) * 1e3
let over_all = vecmax(over)
echo "ron_in_max_ohm = $&ron_in_max"
echo "ron_in_var_pct = $&ron_in_var"
echo "ron_ph2_max_ohm = $&ron_fb_max"
echo "cboot_load_ratio_in = $&cboot_in"
echo "cboot_load_ratio_ph2 = $&cboot_fb"
echo "vmax_steady_v = $&vmax_all"
echo "vmax_above_vdd_mv = $&vmax_excess"
echo "over_ns = $&over_all"
.endc
.end
