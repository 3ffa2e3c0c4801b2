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

* reltol 1e-4 with a 60 ps step limit left about 8 uV rms of numerical error on the held samples
* at the ss corners, enough to fail the 20 uV start-up residue on a single sample. reltol 3e-5 with
* a 100 ps step limit leaves about 1 uV in about the same CPU time (KLU both).
.option method=gear reltol=3e-5 klu
.save v(outp) v(outn)

.control
tran 10p 2100n 0 100p

* held samples 20 to 83, 10 ns after each hold edge
* The bias nodes and the output common mode settle by about 0.6 a cycle after EN rises, and
* the held error that follows them was still 124 uV at tt and 208 uV at ss_hot on sample 12.
let vd = v(outp) - v(outn)
let k = 20
while k < 84
  let tread = 22.525e-9 + k*25e-9
  meas tran held find vd at=$&tread
  echo "held_sample $&k $&held"
  unlet held
  let k = k + 1
end
.endc
.end
