ota_ac: open-loop gain of the OTA core
.include ../netlist/ota_core.spice
.include ../netlist/bias_gen.spice

.param vset=0 cm_offset=0 lbig=1g cbig=1p vstart=0 istart=0 rfb=10 trim1=1 trim0=0

* supply, reference and static controls (trim code 10 unless trim1 and trim0 are set), ramped up from zero in the transient
VDD vdd 0 pwl(0 {vstart} 10n {vdd})
IREF vdd iref pwl(0 {istart} 10n 50u)
CPIN iref 0 1p
VEN en vdd 0
VTRIM1 trim1 0 pwl(0 {trim1*vstart} 10n {trim1*vdd})
VTRIM0 trim0 0 pwl(0 {trim0*vstart} 10n {trim0*vdd})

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
VACP acp 0 dc 0 ac 0.5
VACN acn 0 dc 0 ac -0.5
CACP acp inp {cbig}
CACN acn inn {cbig}

* CMFB control node has no DC path in hold. Its source follows the output common mode
* as the refresh capacitors do, plus the offset that the settled transient shows, because
* a fixed voltage would need microvolt accuracy against the common-mode gain.
LCM XCORE.VCMFB cmset {lbig}
ECMSET cmset 0 vol='v(vbn) - v(vcmo) + 0.5*(v(outp) + v(outn)) + cm_offset'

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

* gain at output common mode
ac dec 20 1 10g
let gdb = db(v(outp) - v(outn))
meas ac gain_db find gdb at=1
meas ac ugf when gdb=0
let ugf_mhz = ugf / 1e6
print ugf_mhz

* write the open-loop response for the plots
let open_loop = v(outp) - v(outn)
set wr_vecnames
wrdata ota_open_loop.txt open_loop

* gain with the outputs 0.2 V apart from the common mode
alterparam vset = 0.4
reset
ac dec 20 1 10
let g1 = db(v(outp) - v(outn))
meas ac gain_hi find g1 at=1
set gain_hi = "$&gain_hi"
alterparam vset = -0.4
reset
ac dec 20 1 10
let g2 = db(v(outp) - v(outn))
meas ac gain_lo find g2 at=1
let gain_hi = $gain_hi
let gain_swing_db = (gain_hi lt gain_lo) * gain_hi + (gain_hi ge gain_lo) * gain_lo
print gain_swing_db
let gain_drop_db = ac1.gain_db - gain_swing_db
print gain_drop_db
.endc
.end
