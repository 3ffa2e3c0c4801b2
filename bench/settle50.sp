vesh settle50: full-scale steps at 50 MS/s with 50 ns holds
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice
.include ../netlist/bias_gen.spice
.include ../netlist/clock_gen.spice
.include ../netlist/ota_core.spice
.include ../netlist/switched_core.spice
.include ../netlist/vesh_th.spice
.include th_fixture.inc

* ten cycles at 50 MS/s to start up, then holds A (+FS) at 210.025 ns and B (-FS) at 271.525 ns
ven EN 0 pwl(0 0 1n {vdd})
vck CK CKHOLD pulse(0 {vdd} 0 50p 50p 9.95n 20n 10)
vckhold CKHOLD 0 pwl(0 0 200n 0 200.05n {vdd} 210n {vdd} 210.05n 0
+ 261.5n 0 261.55n {vdd} 271.5n {vdd} 271.55n 0 322n 0 322.05n {vdd})

* -FS while starting up, +FS for A, -FS for B, each change in hold after the reads
.param cm=0.6
vsp SP 0 pwl(0 {cm-0.2} 198n {cm-0.2} 198.5n {cm+0.2} 260.6n {cm+0.2} 261.1n {cm-0.2})
vsn SN 0 pwl(0 {cm+0.2} 198n {cm+0.2} 198.5n {cm-0.2} 260.6n {cm-0.2} 261.1n {cm+0.2})

.option method=gear reltol=1e-4 klu
.save v(outp) v(outn) @n.xreplicap.nsg13_lv_nmos[ids] @n.xreplican.nsg13_lv_nmos[ids]

* replicas of the folding cascodes XNCASP and XNCASN at their terminal voltages
* Extraction renumbers the core's devices, so the branch currents come from these copies, whose
* sizes must follow netlist/ota_core.spice. Their channel currents are probed, because the
* currents through the driving sources add tens of microamperes of charging current on a hold edge.
breplicapd REPLICAPD 0 v=v(outp)
breplicapg REPLICAPG 0 v=v(xdut.xswitched.xcore.gnp)
breplicaps REPLICAPS 0 v=v(xdut.xswitched.xcore.xp)
xreplicap REPLICAPD REPLICAPG REPLICAPS 0 sg13_lv_nmos w=70.08u l=0.2u ng=8
breplicand REPLICAND 0 v=v(outn)
breplicang REPLICANG 0 v=v(xdut.xswitched.xcore.gnn)
breplicans REPLICANS 0 v=v(xdut.xswitched.xcore.xn)
xreplican REPLICAND REPLICANG REPLICANS 0 sg13_lv_nmos w=70.08u l=0.2u ng=8

.control
* start from zero, where the supply ramp begins, without an operating point
tran 20p 322.5n 0 100p uic

* held value 8 ns after each hold edge against the value at 50 ns
let vd = v(outp) - v(outn)
meas tran a_early find vd at=218.025n
meas tran a_final find vd at=260.025n
meas tran b_early find vd at=279.525n
meas tran b_final find vd at=321.525n
let error_a = abs(a_early - a_final)
let error_b = abs(b_early - b_final)
let error_mv = 1000*max(error_a, error_b)
echo "step A final $&a_final error $&error_a, step B final $&b_final error $&error_b"
echo "error_mv = $&error_mv"

* least folding-cascode current over both steps
let branch_p = @n.xreplicap.nsg13_lv_nmos[ids]
let branch_n = @n.xreplican.nsg13_lv_nmos[ids]
meas tran min_pa min branch_p from=209n to=229n
meas tran min_na min branch_n from=209n to=229n
meas tran min_pb min branch_p from=270n to=290n
meas tran min_nb min branch_n from=270n to=290n
let min_branch_ua = 1e6*min(min(min_pa, min_na), min(min_pb, min_nb))
echo "min_branch_ua = $&min_branch_ua"
.endc
.end
