vesh startup: EN rising with the clock running and the CMFB uncharged
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice
.include ../netlist/bias_gen.spice
.include ../netlist/clock_gen.spice
.include ../netlist/ota_core.spice
.include ../netlist/switched_core.spice
.include ../netlist/vesh_th.spice
.include th_fixture.inc

* EN low for 100 ns, hold edges at 12.525 ns + k 25 ns
* The supply ramps from zero in the fixture, so every capacitor, the CMFB's included, starts uncharged.
ven EN 0 pwl(0 0 100n 0 100.05n {vdd})
vck CK 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)

* steady full-scale input, so a dead OTA cannot pass as a settled zero
.param cm=0.6
vsp SP 0 {cm+0.2}
vsn SN 0 {cm-0.2}

* KLU reads the same figures as the default solver at tt and ss_cold, in less CPU time
.option method=gear reltol=1e-4 klu
.save v(outp) v(outn) v(iref) v(vdd) v(xdut.vcmo)

.control
* start from zero, where the supply ramp begins, without an operating point
tran 20p 750n 0 100p uic

* IREF pin while disabled
meas tran iref_peak_v max v(iref) from=0 to=100n
meas tran supply_voltage avg v(vdd) from=0 to=100n
let iref_headroom_v = supply_voltage - iref_peak_v
echo "iref_peak_v = $&iref_peak_v"
echo "iref_headroom_v = $&iref_headroom_v"

* first held sample after which every sample stays within 2 LSB and 10 mV of VCMO
* The run ends at sample 29, and start-up counts only when the last five samples are in
* bounds, so a start-up later than 547.5 ns after EN reads as a fail, never as a pass.
let vd = v(outp) - v(outn)
let cm_error = 0.5*(v(outp) + v(outn)) - v(xdut.vcmo)
let first_valid = -1
let k = 29
let settled = 1
while k > 3
  if settled > 0
    let tread = 22.525e-9 + k*25e-9
    meas tran held find vd at=$&tread
    meas tran held_cm find cm_error at=$&tread
    if abs(held - 0.4) <= 1.56e-3 & abs(held_cm) <= 10e-3
      let first_valid = k
    else
      let settled = 0
      echo "sample $&k out of bounds: difference $&held, common-mode error $&held_cm"
    end
    unlet held
    unlet held_cm
  end
  let k = k - 1
end
if first_valid < 0 | first_valid > 25
  echo "no five held samples in a row stay within bounds to the end of the run"
  let valid_ns = 1e6
else
  let valid_ns = (22.525e-9 + first_valid*25e-9 - 100.025e-9)*1e9
end
echo "valid_ns = $&valid_ns"
.endc
.end
