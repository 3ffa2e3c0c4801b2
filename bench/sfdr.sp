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
* A looser start-up cannot be spliced in with stop, option reltol and resume, because tran
* copies the options when it starts and resume keeps them.
.option method=gear reltol=3e-5 klu
.save v(outp) v(outn)

.control
tran 10p 1800n 0 100p

* held samples 8 to 71, 10 ns after each hold edge
* The held error after EN shrinks to about 0.3 of itself a cycle at tt and 0.4 at ss_hot.
* It was still 14 uV at tt and 41 uV at ss_hot on sample 6 (a 3400 ns copy of this deck that
* reads samples 4 to 135, signoff sim at tt and ss_hot). From sample 8 the record's start-up
* residue is 2.5 uV at tt and 5.8 uV at ss_hot, and its SFDR lies within 0.05 dB of a record
* from sample 20.
let vd = v(outp) - v(outn)
let k = 8
while k < 72
  let tread = 22.525e-9 + k*25e-9
  meas tran held find vd at=$&tread
  echo "held_sample $&k $&held"
  unlet held
  let k = k + 1
end
.endc
.end
