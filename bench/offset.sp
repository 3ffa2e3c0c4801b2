vesh offset: held output with zero input
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice
.include ../netlist/bias_gen.spice
.include ../netlist/clock_gen.spice
.include ../netlist/ota_core.spice
.include ../netlist/switched_core.spice
.include ../netlist/vesh_th.spice
.include th_fixture.inc

ven EN 0 pwl(0 0 1n {vdd})
vck CK 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
vsp SP 0 0.6
vsn SN 0 0.6

.option method=gear reltol=1e-4 klu
.save v(outp) v(outn)

.control
tran 20p 100n 0 100p

* fourth held sample
let vd = v(outp) - v(outn)
meas tran held find vd at=97.525n
let offset_mv = held*1000
echo "offset_mv = $&offset_mv"
.endc
.end
