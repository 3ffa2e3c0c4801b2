boost_loop: gain-boost loop margins
.include ../netlist/ota_core.spice
.include ../netlist/bias_gen.spice

.param vset=0 cm_offset=0 lbig=1g cbig=1p vstart=0 istart=0 rfb=10
.param vinj_np=0 iinj_np=0 vinj_nn=0 iinj_nn=0 vinj_pp=0 iinj_pp=0 vinj_pn=0 iinj_pn=0

* supply, reference and static controls, ramped up from zero in the transient
VDD vdd 0 pwl(0 {vstart} 10n {vdd})
IREF vdd iref pwl(0 {istart} 10n 50u)
CPIN iref 0 1p
VEN en vdd 0
VTRIM1 trim1 vdd 0
VTRIM0 trim0 0 0

XBIAS iref en trim1 trim0 vcmt vcmo vbp vbpc vbnc vbn vrefp vrefn vdd 0 bias_gen
XCORE inp inn outp outn vcmo ph1 ph1b ph2 ph2b vbp vbpc vbnc vbn vrefp vrefn vdd 0 ota_core

* two-phase clock at 40 MHz, in hold at time zero
VPH1 ph1 0 pulse(0 {vdd} 12.5n 50p 50p 12.2n 25n)
VPH1B ph1b 0 pulse({vdd} 0 12.5n 50p 50p 12.2n 25n)
VPH2 ph2 0 pulse({vdd} 0 12.3n 50p 50p 12.6n 25n)
VPH2B ph2b 0 pulse(0 {vdd} 12.3n 50p 50p 12.6n 25n)

* output loads
XCLP outp 0 cap_cmim w=18.26u l=18.26u
XCLN outn 0 cap_cmim w=18.26u l=18.26u
CLP outp 0 0.15p
CLN outn 0 0.15p

* DC feedback to the inputs at VCMT, open above a few microhertz. The coupling
* capacitors stay small and the resistors low in the transient, so that the inputs
* follow VCMT while the supply ramps.
EFBP fbp 0 vol='v(vcmt) - 0.5*(v(outp) - v(outn) - vset)'
EFBN fbn 0 vol='v(vcmt) + 0.5*(v(outp) - v(outn) - vset)'
LFBP fbp inp {lbig}
LFBN fbn inn {lbig}
RFBP fbp inp {rfb}
RFBN fbn inn {rfb}
VACP acp 0 dc 0 ac 0
VACN acn 0 dc 0 ac 0
CACP acp inp {cbig}
CACN acn inn {cbig}

* CMFB control node has no DC path in hold. Its source follows the output common mode
* as the refresh capacitors do, plus the offset that the settled transient shows, because
* a fixed voltage would need microvolt accuracy against the common-mode gain.
LCM XCORE.VCMFB cmset {lbig}
ECMSET cmset 0 vol='v(vbn) - v(vcmo) + 0.5*(v(outp) + v(outn)) + cm_offset'

* injections at each gate strap, across it (voltage) and into the cascode gate (current)
IVNP XCORE.BNOP XCORE.GNP dc 0 ac {vinj_np}
IINP 0 XCORE.GNP dc 0 ac {iinj_np}
IVNN XCORE.BNON XCORE.GNN dc 0 ac {vinj_nn}
IINN 0 XCORE.GNN dc 0 ac {iinj_nn}
IVPP XCORE.BPOP XCORE.GPP dc 0 ac {vinj_pp}
IIPP 0 XCORE.GPP dc 0 ac {iinj_pp}
IVPN XCORE.BPON XCORE.GPN dc 0 ac {vinj_pn}
IIPN 0 XCORE.GPN dc 0 ac {iinj_pn}

* replica of the strap, whose impedance turns the injected current into a series voltage
XSTRAPREF rstrap 0 0 rsil w=1u l=0.5u
ISTRAPREF 0 rstrap dc 0 ac 1

* KLU for the transient and the small-signal runs alike; no .noise runs here
.option klu

.control
set noaskquit
option reltol=1e-4 method=gear
set tran_ok = 0

* power up and settle the CMFB with the clock running, ending in hold. Starting
* from zero avoids the first time step after a gmin-stepped operating point,
* which stalls at some corners.
* Only the last 100 ns run with the 100 ps step limit.
* Without a tmax, ngspice limits the step to the time step, or with nostepsizelimit to a
* fiftieth of the run, and resume reads that variable again. delete all clears the stop,
* which would otherwise halt resume at once. Options set between stop and resume do not
* reach the resumed run, so the tolerances stay the same throughout.
set nostepsizelimit
stop when time > 912n
tran 100p 1012n
unset nostepsizelimit
delete all
resume
let n = length(time) - 1
if time[n] ge 1011e-9
  set tran_ok = 1
end
if $tran_ok eq 0
  echo "error: the settling transient stopped early"
  quit 1
end
let t_outp = v(outp)[n]
let t_outn = v(outn)[n]
let t_cmfb = v(xcore.vcmfb)[n]
let t_xp = v(xcore.xp)[n]
let t_yp = v(xcore.yp)[n]
let t_gnp = v(xcore.gnp)[n]
let t_gpp = v(xcore.gpp)[n]
let t_vcmt = v(vcmt)[n]
let t_vcmo = v(vcmo)[n]
let t_vbn = v(vbn)[n]
let offset = t_cmfb - t_vbn + t_vcmo - 0.5 * (t_outp + t_outn)
echo "settled: VCMFB $&t_cmfb V, outputs $&t_outp V and $&t_outn V, VCMT $&t_vcmt V, VCMO $&t_vcmo V"
alterparam cm_offset = $&offset
alterparam cbig = 1
alterparam rfb = 1e15
let vsup = v(vdd)[n]
alterparam vstart = $&vsup
alterparam istart = 50u
reset

* compare the AC operating point with the settled transient
op
let err = 0
let d = abs(v(outp) - tran1.t_outp)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(outn) - tran1.t_outn)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(xcore.vcmfb) - tran1.t_cmfb)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(xcore.xp) - tran1.t_xp)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(xcore.yp) - tran1.t_yp)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(xcore.gnp) - tran1.t_gnp)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(xcore.gpp) - tran1.t_gpp)
let err = (d gt err) * d + (d le err) * err
let op_error_mv = 1000 * err
print op_error_mv
if op_error_mv gt 5
  echo "error: the AC operating point is off the settled transient by more than 5 mV"
  quit 1
end
let supply_ua = -1e6 * i(vdd)
print supply_ua

* booster np: series voltage injection, then current injection
alterparam vinj_np = 1
reset
ac dec 40 1k 100g
set prev = $curplot
let tv = -(v(xcore.gnp) - v(rstrap)) / v(xcore.gnp)
alterparam vinj_np = 0
alterparam iinj_np = 1
reset
ac dec 40 1k 100g
let iy = (v(xcore.bnop) - v(xcore.gnp)) / v(rstrap)
let ti = -iy / (iy + 1)
let tv = {$prev}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf_np when tdb=0
meas ac ph_np find tph when tdb=0
let pm_np_deg = 180 + ph_np
let ugf_np_mhz = ugf_np / 1e6
print pm_np_deg ugf_np_mhz
set pm_np = "$&pm_np_deg"
alterparam iinj_np = 0

* booster nn: series voltage injection, then current injection
alterparam vinj_nn = 1
reset
ac dec 40 1k 100g
set prev = $curplot
let tv = -(v(xcore.gnn) - v(rstrap)) / v(xcore.gnn)
alterparam vinj_nn = 0
alterparam iinj_nn = 1
reset
ac dec 40 1k 100g
let iy = (v(xcore.bnon) - v(xcore.gnn)) / v(rstrap)
let ti = -iy / (iy + 1)
let tv = {$prev}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf_nn when tdb=0
meas ac ph_nn find tph when tdb=0
let pm_nn_deg = 180 + ph_nn
let ugf_nn_mhz = ugf_nn / 1e6
print pm_nn_deg ugf_nn_mhz
set pm_nn = "$&pm_nn_deg"
alterparam iinj_nn = 0

* booster pp: series voltage injection, then current injection
alterparam vinj_pp = 1
reset
ac dec 40 1k 100g
set prev = $curplot
let tv = -(v(xcore.gpp) - v(rstrap)) / v(xcore.gpp)
alterparam vinj_pp = 0
alterparam iinj_pp = 1
reset
ac dec 40 1k 100g
let iy = (v(xcore.bpop) - v(xcore.gpp)) / v(rstrap)
let ti = -iy / (iy + 1)
let tv = {$prev}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf_pp when tdb=0
meas ac ph_pp find tph when tdb=0
let pm_pp_deg = 180 + ph_pp
let ugf_pp_mhz = ugf_pp / 1e6
print pm_pp_deg ugf_pp_mhz
set pm_pp = "$&pm_pp_deg"
alterparam iinj_pp = 0

* booster pn: series voltage injection, then current injection
alterparam vinj_pn = 1
reset
ac dec 40 1k 100g
set prev = $curplot
let tv = -(v(xcore.gpn) - v(rstrap)) / v(xcore.gpn)
alterparam vinj_pn = 0
alterparam iinj_pn = 1
reset
ac dec 40 1k 100g
let iy = (v(xcore.bpon) - v(xcore.gpn)) / v(rstrap)
let ti = -iy / (iy + 1)
let tv = {$prev}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf_pn when tdb=0
meas ac ph_pn find tph when tdb=0
let pm_pn_deg = 180 + ph_pn
let ugf_pn_mhz = ugf_pn / 1e6
print pm_pn_deg ugf_pn_mhz
set pm_pn = "$&pm_pn_deg"
alterparam iinj_pn = 0

* worst booster
let pm_deg = $pm_np
let pm = $pm_nn
let pm_deg = (pm lt pm_deg) * pm + (pm ge pm_deg) * pm_deg
let pm = $pm_pp
let pm_deg = (pm lt pm_deg) * pm + (pm ge pm_deg) * pm_deg
let pm = $pm_pn
let pm_deg = (pm lt pm_deg) * pm + (pm ge pm_deg) * pm_deg
print pm_deg
.endc
.end
