vesh power: supply power at 40 MS/s with a full-scale tone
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

.param cm=0.6 fin=18.125e6
vsp SP 0 sin({cm} 0.2 {fin})
vsn SN 0 sin({cm} -0.2 {fin})

.option method=gear reltol=1e-4 klu
.save i(vdd) v(vdd)

.control
tran 20p 250n 0 100p

* mean over cycles 2 to 9, IREF included because it is drawn from VDD
meas tran supply_current avg i(vdd) from=50n to=250n
meas tran supply_voltage avg v(vdd) from=50n to=250n
let power_mw = -supply_current*supply_voltage*1000
echo "power_mw = $&power_mw"
.endc
.end
