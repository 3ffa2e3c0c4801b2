vesh ti_timing: sampling instant, margin to PH1E, channel timing difference and track bandwidth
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
* 46.275 ns. Each channel's first hold charges its bootstrap capacitors.
vck CK 0 pulse(0 {vdd} 2.5n 50p 50p 6.2n 12.5n)
ven EN 0 pwl(0 0 1.5n 0 1.55n {vdd})

* first read edge, channel A's
* The read edges are A at first, first + 25 ns and first + 50 ns and B 12.5 ns after each. At 208.775 ns
* the output common mode and VCMT have settled. Read 100 and 200 ns later, the bandwidth rises by
* at most 0.0024 GHz (ss_hot) and the margin moves by at most 0.1 ps (make ti-windows). The timing
* difference moves by up to 0.31 ps from window to window, the testbench's resolution. first must
* be one of channel A's hold edges, 33.775 ns + k 25 ns.
.param first=208.775n
.csparam first={first}

* differential ramp of the full-scale peak slope at six read edges, signs + + - - + +
* Each ramp runs from 7 ns before its edge, so the whole track sees it, and returns while neither
* channel tracks. It crosses zero 0.13 ns before the edge, near the instant that the channels hold,
* so the held values stay small and a gain difference between the channels adds almost nothing.
.param cm=0.6 slope=45.5e6 lead=7n lag=1.5n zero=-0.13n
.param low={slope*(lead + zero)/2} high={slope*(lag - zero)/2}
vsp SP 0 pwl(0 {cm}
+ {first-10.775n} {cm} {first-7n} {cm - low} {first+1.5n} {cm + high}
+ {first+5.5n} {cm - low} {first+14n} {cm + high}
+ {first+18n} {cm + low} {first+26.5n} {cm - high}
+ {first+30.5n} {cm + low} {first+39n} {cm - high}
+ {first+43n} {cm - low} {first+51.5n} {cm + high}
+ {first+55.5n} {cm - low} {first+64n} {cm + high})
vsn SN 0 pwl(0 {cm}
+ {first-10.775n} {cm} {first-7n} {cm + low} {first+1.5n} {cm - high}
+ {first+5.5n} {cm + low} {first+14n} {cm - high}
+ {first+18n} {cm - low} {first+26.5n} {cm + high}
+ {first+30.5n} {cm - low} {first+39n} {cm + high}
+ {first+43n} {cm + low} {first+51.5n} {cm - high}
+ {first+55.5n} {cm + low} {first+64n} {cm - high})

* breakpoints every 50 ps for 0.3 ns from each read edge, so that the time step stays short while
* the switches open. Without them the channel difference read from -0.9 to 2.7 ps from one window
* to the next at ss_cold, at the default truncation-error factor and at 14 alike.
vbreak BREAK 0 pwl(0 0
+ {first} 0 {first+0.05n} 1 {first+0.1n} 0 {first+0.15n} 1 {first+0.2n} 0 {first+0.25n} 1 {first+0.3n} 0
+ {first+12.5n} 1 {first+12.55n} 0 {first+12.6n} 1 {first+12.65n} 0 {first+12.7n} 1 {first+12.75n} 0 {first+12.8n} 1
+ {first+25n} 0 {first+25.05n} 1 {first+25.1n} 0 {first+25.15n} 1 {first+25.2n} 0 {first+25.25n} 1 {first+25.3n} 0
+ {first+37.5n} 1 {first+37.55n} 0 {first+37.6n} 1 {first+37.65n} 0 {first+37.7n} 1 {first+37.75n} 0 {first+37.8n} 1
+ {first+50n} 0 {first+50.05n} 1 {first+50.1n} 0 {first+50.15n} 1 {first+50.2n} 0 {first+50.25n} 1 {first+50.3n} 0
+ {first+62.5n} 1 {first+62.55n} 0 {first+62.6n} 1 {first+62.65n} 0 {first+62.7n} 1 {first+62.75n} 0 {first+62.8n} 1)
rbreak BREAK 0 1k

* truncation-error factor of 14, twice the default
* At reltol 3e-3, or at a factor of 30, one to five of the 32 mismatch samples stopped with a time
* step too small on IREF.
.option method=gear klu trtol=14
.save v(vdd) v(sp) v(sn) v(mclk) v(xdut.xshared.sg) v(xdut.ph1e_a) v(xdut.ph1e_b) v(xdut.vcmt)
+ v(outap) v(outan) v(outbp) v(outbn)
+ v(xdut.xchana.xp) v(xdut.xchana.xn) v(xdut.tpa) v(xdut.tna)
+ v(xdut.xchanb.xp) v(xdut.xchanb.xn) v(xdut.tpb) v(xdut.tnb)
+ @n.xdut.xchana.xsamp.xtopp.nsg13_lv_nmos[vth] @n.xdut.xchanb.xsamp.xtopp.nsg13_lv_nmos[vth]

.control
* no step limit while the circuit starts up, then 100 ps, given as the time step, from 13.775 ns
* before the first read edge, or from 195 ns if that is sooner, to the last read
* Without a limit up to 295 ns, tt stopped near 290 ns with a time step too small on IREF.
* A tmax set between stop and resume would not reach the resumed run, but nostepsizelimit does.
* delete all clears the stop, which would otherwise halt resume at once.
let t_limit = first - 13.775e-9
if t_limit > 195e-9
  let t_limit = 195e-9
end
let t_end = first + 72.825e-9
set nostepsizelimit
stop when time > $&t_limit
tran 100p $&t_end uic
unset nostepsizelimit
delete all
resume
let half = vecmax(v(vdd))/2
let source = v(sp) - v(sn)
let out_a = v(outap) - v(outan)
let out_b = v(outbp) - v(outbn)
let cs_a = v(xdut.xchana.xp) - v(xdut.tpa) - v(xdut.xchana.xn) + v(xdut.tna)
let cs_b = v(xdut.xchanb.xp) - v(xdut.tpb) - v(xdut.xchanb.xn) + v(xdut.tnb)

* each read edge, channels A and B in turn
* The margin is taken where the shared gate and the tracking channel's PH1E pass VCMT plus the
* threshold of its top-plate switch, read 0.5 ns before the edge, because both switches are NMOS
* with their sources at VCMT. The lag of the voltage across Cs behind the source is read 0.2 ns
* before the edge, while the shared switch still conducts.
let held = vector(6)
let lag = vector(6)
let margin = 1
let k = 0
while k < 6
  let edge = first + k*12.5e-9
  let t_vth = edge - 0.5e-9
  let t_lag = edge - 0.2e-9
  let t_read = edge + 10e-9
  let from = edge - 1e-9
  if k % 2 = 0
    meas tran vth find @n.xdut.xchana.xsamp.xtopp.nsg13_lv_nmos[vth] at=$&t_vth
    meas tran out find out_a at=$&t_read
    meas tran across find cs_a at=$&t_lag
  else
    meas tran vth find @n.xdut.xchanb.xsamp.xtopp.nsg13_lv_nmos[vth] at=$&t_vth
    meas tran out find out_b at=$&t_read
    meas tran across find cs_b at=$&t_lag
  end
  meas tran input find source at=$&t_lag
  meas tran vcmt find v(xdut.vcmt) at=$&t_vth
  let level = vcmt + vth
  meas tran t_mclk when v(mclk)=$&half fall=1 from=$&from
  meas tran t_shared when v(xdut.xshared.sg)=$&level fall=1 from=$&from
  if k % 2 = 0
    meas tran t_ph1e when v(xdut.ph1e_a)=$&level fall=1 from=$&from
  else
    meas tran t_ph1e when v(xdut.ph1e_b)=$&level fall=1 from=$&from
  end
  let shared_ps = (t_shared - t_mclk)*1e12
  let ph1e_ps = (t_ph1e - t_mclk)*1e12
  let gap = t_ph1e - t_shared
  if gap < margin
    let margin = gap
  end
  let held[k] = out
  let lag[k] = input - across
  let edge_ns = edge*1e9
  echo "edge $&edge_ns ns: VCMT $&vcmt V, level $&level V, shared gate $&shared_ps ps and PH1E $&ph1e_ps ps after MCLK, held $&out V"
  unlet vth
  unlet out
  unlet across
  unlet input
  unlet vcmt
  unlet t_mclk
  unlet t_shared
  unlet t_ph1e
  let k = k + 1
end

* aperture delay of each channel, from the falling edge of MCLK at the source to the instant
* whose input the channel holds, and its track time constant
* Each channel's signs + - + cancel its offset and any linear drift. The held output's gain is
* taken as one, which it is within the OTA's finite-gain error of about 1e-4.
let slope = 45.5e6
let zero = -0.13e-9
let aperture_a_ps = (zero + ((held[0] + held[4])/2 - held[2])/(2*slope))*1e12
let aperture_b_ps = (zero + ((held[1] + held[5])/2 - held[3])/(2*slope))*1e12
let tau_a_ps = ((lag[0] + lag[4])/2 - lag[2])/(2*slope)*1e12
let tau_b_ps = ((lag[1] + lag[5])/2 - lag[3])/(2*slope)*1e12

* timing difference from all six edges
* The weights cancel each channel's offset, and any drift common to both channels up to its
* second order.
let weight = vector(6)
let weight[0] = 0.125
let weight[1] = -0.375
let weight[2] = -0.5
let weight[3] = 0.5
let weight[4] = 0.375
let weight[5] = -0.125
let skew_ps = mean(weight*held)*length(held)/slope*1e12
let skew_abs_ps = abs(skew_ps)
let margin_ps = margin*1e12
let bw_a_ghz = 1e3/(2*pi*tau_a_ps)
let bw_b_ghz = 1e3/(2*pi*tau_b_ps)
let bw_ghz = bw_a_ghz
if bw_b_ghz < bw_ghz
  let bw_ghz = bw_b_ghz
end
echo "track time constants: A $&tau_a_ps ps, B $&tau_b_ps ps"
echo "aperture_a_ps = $&aperture_a_ps"
echo "aperture_b_ps = $&aperture_b_ps"
echo "skew_ps = $&skew_ps"
echo "skew_abs_ps = $&skew_abs_ps"
echo "margin_ps = $&margin_ps"
echo "bw_a_ghz = $&bw_a_ghz"
echo "bw_b_ghz = $&bw_b_ghz"
echo "bw_ghz = $&bw_ghz"
.endc
.end
