vesh sfdr: 18.125 MHz full-scale tone, 64 coherent samples
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice
.include ../netlist/bias_gen.spice
.include ../netlist/clock_gen.spice
.include ../netlist/ota_core.spice
.include ../netlist/switched_core.spice
.include ../netlist/vesh_th.spice
.include th_fixture.inc

* 40 MS/s, hold edges at 12.525 ns + k 25 ns
ven EN 0 pwl(0 0 1n {vdd})
vck CK 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)

* 29 cycles in 64 samples, 0.8 Vpp differential
.param cm=0.6 fin=18.125e6
vsp SP 0 sin({cm} 0.2 {fin})
vsn SN 0 sin({cm} -0.2 {fin})

* reltol 1e-4 gave the same spectrum as 1e-5 within 1 dB in two thirds of the time. On the extracted
* core at tt a 60 ps step limit gave 88.85 dB against 88.31 dB at 20 ps in 58 % of the time.
.option method=gear reltol=1e-4
.save v(outp) v(outn)

.control
tran 10p 1900n 0 60p

* held samples 12 to 75, 10 ns after each hold edge, after twelve cycles to start up
let vd = v(outp) - v(outn)
let k = 12
while k < 76
  let tread = 22.525e-9 + k*25e-9
  meas tran held find vd at=$&tread
  echo "held_sample $&k $&held"
  unlet held
  let k = k + 1
end
.endc
.end
