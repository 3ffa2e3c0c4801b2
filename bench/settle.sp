vesh settle: full-scale steps with 50 ns holds
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice
.include ../netlist/bias_gen.spice
.include ../netlist/clock_gen.spice
.include ../netlist/ota_core.spice
.include ../netlist/switched_core.spice
.include ../netlist/vesh_th.spice
.include th_fixture.inc

* eight cycles at 40 MS/s to start up, then holds A (+FS) at 212.525 ns and B (-FS) at 276.025 ns
* CLK is high for duty times 25 ns in every track phase, and each track before A and B
* ends on the same hold edge whatever the duty.
.param duty=0.5
ven EN 0 pwl(0 0 1n {vdd})
vck CK CKHOLD pulse(0 {vdd} 0 50p 50p {duty*25n-50p} 25n 8)
vckhold CKHOLD 0 pwl(0 0 {212.5n-duty*25n} 0 {212.55n-duty*25n} {vdd} 212.5n {vdd} 212.55n 0
+ {276n-duty*25n} 0 {276.05n-duty*25n} {vdd} 276n {vdd} 276.05n 0 326.5n 0 326.55n {vdd})

* -FS while starting up, +FS for A, -FS for B, each change in hold after the reads
.param cm=0.6
vsp SP 0 pwl(0 {cm-0.2} 198n {cm-0.2} 198.5n {cm+0.2} 262.6n {cm+0.2} 263.1n {cm-0.2})
vsn SN 0 pwl(0 {cm+0.2} 198n {cm+0.2} 198.5n {cm-0.2} 262.6n {cm-0.2} 263.1n {cm+0.2})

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
tran 20p 327n 0 50p uic

* held value 10 ns after each hold edge against the value at 50 ns
let vd = v(outp) - v(outn)
meas tran a_early find vd at=222.525n
meas tran a_final find vd at=262.525n
meas tran b_early find vd at=286.025n
meas tran b_final find vd at=326.025n
let error_a = abs(a_early - a_final)
let error_b = abs(b_early - b_final)
let error_mv = 1000*max(error_a, error_b)
echo "step A final $&a_final error $&error_a, step B final $&b_final error $&error_b"
echo "error_mv = $&error_mv"

* largest error from the read instant to the end of each hold, against its final value
let tail_a = abs(vd - a_final)
let tail_b = abs(vd - b_final)
meas tran worst_a max tail_a from=222.525n to=262.525n
meas tran worst_b max tail_b from=286.025n to=326.025n
let tail_error_mv = 1000*max(worst_a, worst_b)
echo "tail_error_mv = $&tail_error_mv"

* least folding-cascode current over both steps
let branch_p = @n.xreplicap.nsg13_lv_nmos[ids]
let branch_n = @n.xreplican.nsg13_lv_nmos[ids]
meas tran min_pa min branch_p from=212n to=232n
meas tran min_na min branch_n from=212n to=232n
meas tran min_pb min branch_p from=275n to=296n
meas tran min_nb min branch_n from=275n to=296n
let min_branch_ua = 1e6*min(min(min_pa, min_na), min(min_pb, min_nb))
echo "min_branch_ua = $&min_branch_ua"

* write the differential output for the plots
set wr_vecnames
wrdata settle_output.txt vd
.endc
.end
