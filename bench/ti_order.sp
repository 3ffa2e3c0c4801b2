vesh ti_order: channel order and hold edges after EN rises with MCLK low and with MCLK high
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

* master clock, rising edges at 3.15 ns + k 12.5 ns, falling edges at 9.4 ns + k 12.5 ns
vck CK 0 pulse(0 {vdd} 3.125n 50p 50p 6.2n 12.5n)

* EN rises while MCLK is low (2 ns), falls after three hold edges and rises again while MCLK is high
* (70 ns), so that one run covers both cases
ven EN 0 pwl(0 0 2n 0 2.05n {vdd} 66.5n {vdd} 66.55n 0 70n 0 70.05n {vdd})

* mid-scale input
vsp SP 0 0.6
vsn SN 0 0.6

* loose tolerances, because only the order of the hold edges is read
* At tt they read the same order as ngspice's defaults in half the Newton iterations (3604 against 6913).
.option method=gear klu reltol=3e-3 trtol=30
.save v(vdd) v(mclk) v(en) v(cha) v(xdut.ph1e_a) v(xdut.ph1e_b)

.control
tran 20p 141n 0 500p uic
let t_stop = 141e-9

let half = vecmax(v(vdd))/2
let period = 12.5e-9
* a PH1E fall must follow a falling edge of MCLK within this window
let window = 0.8e-9
meas tran t_on1 when v(en)=$&half rise=1
meas tran t_off when v(en)=$&half fall=1
meas tran t_on2 when v(en)=$&half rise=2
let on1_ns = t_on1*1e9
let off_ns = t_off*1e9
let on2_ns = t_on2*1e9
echo "EN rises at $&on1_ns ns, falls at $&off_ns ns and rises again at $&on2_ns ns"

* count the falling edges at the half supply, from 1 ns when the supply is up
let n = length(time)
let last = n - 1
let before = n - 2
let k = 0
while time[k] < 1e-9
  let k = k + 1
end
let start = k
let count = last - start
let mclk_high = v(mclk) gt half
let a_high = v(xdut.ph1e_a) gt half
let b_high = v(xdut.ph1e_b) gt half
let mclk_step = mclk_high[$&start,$&before] - mclk_high[$&start + 1,$&last]
let a_step = a_high[$&start,$&before] - a_high[$&start + 1,$&last]
let b_step = b_high[$&start,$&before] - b_high[$&start + 1,$&last]
let mclk_falls = floor(mean(mclk_step gt 0.5)*count + 0.5)
let a_falls = floor(mean(a_step gt 0.5)*count + 0.5)
let b_falls = floor(mean(b_step gt 0.5)*count + 0.5)
echo "falling edges: MCLK $&mclk_falls, PH1E_A $&a_falls, PH1E_B $&b_falls"

let ok = 1
if a_falls < 4 | b_falls < 2 | a_falls > 8 | b_falls > 8 | mclk_falls > 12
  echo "unexpected count of hold edges"
  let ok = 0
end

* time of each falling edge
let mclk_t = vector(12)
let k = 1
while k <= mclk_falls & k <= 12
  meas tran t_fall when v(mclk)=$&half fall=$&k from=1n
  let mclk_t[k - 1] = t_fall
  unlet t_fall
  let k = k + 1
end
let a_t = vector(8)
let b_t = vector(8)
let k = 1
while k <= a_falls & k <= 8
  meas tran t_fall when v(xdut.ph1e_a)=$&half fall=$&k from=1n
  let a_t[k - 1] = t_fall
  unlet t_fall
  let k = k + 1
end
let k = 1
while k <= b_falls & k <= 8
  meas tran t_fall when v(xdut.ph1e_b)=$&half fall=$&k from=1n
  let b_t[k - 1] = t_fall
  unlet t_fall
  let k = k + 1
end

* each PH1E fall within the window after the last MCLK fall before it
let channel = 0
while channel < 2
  if channel = 0
    let edges = a_t
    let count = a_falls
  else
    let edges = b_t
    let count = b_falls
  end
  let k = 0
  while k < count & k < 8
    let delay = 1
    let j = 0
    while j < mclk_falls & j < 12
      if mclk_t[j] < edges[k]
        let delay = edges[k] - mclk_t[j]
      end
      let j = j + 1
    end
    let hold_ns = edges[k]*1e9
    let delay_ps = delay*1e12
    if channel = 0
      echo "channel A hold at $&hold_ns ns, $&delay_ps ps after MCLK falls"
    else
      echo "channel B hold at $&hold_ns ns, $&delay_ps ps after MCLK falls"
    end
    if delay > window | delay <= 0
      echo "hold edge outside the window after a falling edge of MCLK"
      let ok = 0
    end
    let k = k + 1
  end
  let channel = channel + 1
end

* in each stretch of EN high, channel A first, then alternate on consecutive falling edges of MCLK
* CHA is read 6 ns after each hold edge, and 1 ns before the first.
let found = 0
let stretch = 0
while stretch < 2
  if stretch = 0
    let t_from = t_on1
    let t_to = t_off
  else
    let t_from = t_on2
    let t_to = t_stop
  end
  let sa = vector(8)
  let sb = vector(8)
  let na = 0
  let nb = 0
  let k = 0
  while k < a_falls & k < 8
    if a_t[k] > t_from & a_t[k] < t_to
      let sa[na] = a_t[k]
      let na = na + 1
    end
    let k = k + 1
  end
  let k = 0
  while k < b_falls & k < 8
    if b_t[k] > t_from & b_t[k] < t_to
      let sb[nb] = b_t[k]
      let nb = nb + 1
    end
    let k = k + 1
  end
  let found = found + na + nb
  let number = stretch + 1
  echo "EN high stretch $&number: $&na holds of channel A, $&nb of channel B"

  if na < 2 | nb < 1 | na < nb | na > nb + 1
    echo "the channels do not alternate"
    let ok = 0
  else
    let t_before = sa[0] - 1e-9
    meas tran cha_before find v(cha) at=$&t_before
    if cha_before > half
      echo "CHA high before the first hold"
      let ok = 0
    end
    unlet cha_before
    if sb[0] < sa[0]
      echo "channel A does not hold first"
      let ok = 0
    end
    let k = 0
    while k < na & k < 8
      if k < nb
        let gap_ab = sb[k] - sa[k]
        if abs(gap_ab - period) > window
          echo "channel B does not hold one period after channel A"
          let ok = 0
        end
      end
      if k + 1 < na
        let gap_ba = sa[k + 1] - sb[k]
        if abs(gap_ba - period) > window
          echo "channel A does not hold one period after channel B"
          let ok = 0
        end
      end
      let t_a = sa[k] + 6e-9
      meas tran cha_a find v(cha) at=$&t_a
      if cha_a < half
        echo "CHA low after channel A held"
        let ok = 0
      end
      unlet cha_a
      if k < nb
        let t_b = sb[k] + 6e-9
        if t_b < t_to
          meas tran cha_b find v(cha) at=$&t_b
          if cha_b > half
            echo "CHA high after channel B held"
            let ok = 0
          end
          unlet cha_b
        end
      end
      let k = k + 1
    end
  end
  let stretch = stretch + 1
end

* no hold edge while EN is low
if found < a_falls + b_falls
  echo "a hold edge outside the stretches of EN high"
  let ok = 0
end
let order_ok = ok
echo "order_ok = $&order_ok"
.endc
.end
