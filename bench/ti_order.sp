vesh ti_order: channel order and hold edges after EN rises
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

* master clock, rising edges at 3.15 ns + k 12.5 ns
vck CK 0 pulse(0 {vdd} 3.125n 50p 50p 6.2n 12.5n)

* EN rises while MCLK is low (en_high 0, 2 ns) or high (en_high 1, 4 ns)
.param en_high=0
ven EN 0 pwl(0 0 {2n + en_high*2n} 0 {2.05n + en_high*2n} {vdd})

* mid-scale input
vsp SP 0 0.6
vsn SN 0 0.6

.option method=gear
.save v(vdd) v(mclk) v(en) v(cha) v(xdut.ph1e_a) v(xdut.ph1e_b)

.control
tran 20p 79n 0 50p uic
let t_stop = 79e-9

let half = vecmax(v(vdd))/2
let period = 12.5e-9
* a PH1E fall must follow a falling edge of MCLK within this window
let window = 0.8e-9
meas tran t_en when v(en)=$&half rise=1
echo "en_rise_ns = $&t_en"

* count the falling edges at the half supply, from 1 ns when the supply is up
let n = length(time)
let last = n - 1
let before = n - 2
let start = 0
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
if a_falls < 2 | b_falls < 1 | a_falls > 8 | b_falls > 8 | mclk_falls > 10
  echo "unexpected count of hold edges"
  let ok = 0
end

* time of each falling edge
let mclk_t = vector(10)
let k = 1
while k <= mclk_falls & k <= 10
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
    while j < mclk_falls & j < 10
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

* channel A first, then alternate on consecutive falling edges of MCLK
* CHA is read 6 ns after each hold edge, and 1 ns before the first.
let t_before = a_t[0] - 1e-9
meas tran cha_before find v(cha) at=$&t_before
if cha_before > half
  echo "CHA high before the first hold"
  let ok = 0
end
if b_t[0] < a_t[0]
  echo "channel A does not hold first"
  let ok = 0
end
let pairs = b_falls
if a_falls < b_falls
  let pairs = a_falls
end
let k = 0
while k < pairs & k < 8
  let gap_ab = b_t[k] - a_t[k]
  if abs(gap_ab - period) > window
    echo "channel B does not hold one period after channel A"
    let ok = 0
  end
  if k + 1 < a_falls
    let gap_ba = a_t[k + 1] - b_t[k]
    if abs(gap_ba - period) > window
      echo "channel A does not hold one period after channel B"
      let ok = 0
    end
  end
  let t_a = a_t[k] + 6e-9
  meas tran cha_a find v(cha) at=$&t_a
  if cha_a < half
    echo "CHA low after channel A held"
    let ok = 0
  end
  unlet cha_a
  let t_b = b_t[k] + 6e-9
  if t_b < t_stop
    meas tran cha_b find v(cha) at=$&t_b
    if cha_b > half
      echo "CHA high after channel B held"
      let ok = 0
    end
    unlet cha_b
  end
  let k = k + 1
end
if a_falls < b_falls | a_falls > b_falls + 1
  echo "the channels do not alternate"
  let ok = 0
end
let order_ok = ok
echo "order_ok = $&order_ok"
.endc
.end
