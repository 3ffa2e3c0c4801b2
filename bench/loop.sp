vesh loop: hold-state differential loop gain, broken at the OTA inputs
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice
.include ../netlist/bias_gen.spice
.include ../netlist/ota_core.spice
.include ../netlist/switched_core.spice
.include hold_fixture.inc

.param vinj=0 iinj=0

* break between the top plates and the OTA inputs, OTA side first: voltage injection, then current injection
vbreakp OTAN TP dc 0 ac {vinj}
vbreakn OTAP TN dc 0 ac {-vinj}
ibreakp 0 TP dc 0 ac {iinj}
ibreakn 0 TN dc 0 ac {-iinj}

* KLU for the transient and the small-signal runs alike; no .noise runs here
.option klu

.control
* 10 Gohm shunts from every node, because with the configuration's 1 Tohm the settling
* transient stopped at some corners at a phase edge on the extracted core. They moved the
* held-sample noise by under 0.01 uV.
* The settling transient runs at ngspice's default reltol of 1e-3, because at 1e-4 it still
* stopped at a PH2 falling edge at a corner that moved with every change to the circuit.
* It only sets the ties, and the operating point and AC runs return to 1e-4.
option reltol=1e-3 method=gear rshunt=1e10

* settle with the clock running, ending in hold
* A 40 ps step limit in the last 100 ns, because with 100 ps and then 50 ps the extracted
* core stopped at ff_cold at a phase edge with 'timestep too small'. Before that the step
* is limited by the truncation error alone.
* Without a tmax, ngspice limits the step to the time step, or with nostepsizelimit to a
* fiftieth of the run, and resume reads that variable again. delete all clears the stop,
* which would otherwise halt resume at once. Options set between stop and resume do not
* reach the resumed run, so the tolerances stay the same throughout.
set nostepsizelimit
stop when time > 440n
tran 40p 540n
unset nostepsizelimit
delete all
resume
let n = length(time) - 1
if time[n] < 539e-9
  echo "error: the settling transient stopped early"
  quit 1
end
let t_outp = v(outp)[n]
let t_outn = v(outn)[n]
let t_tp = v(tp)[n]
let t_tn = v(tn)[n]
let t_cmfb = v(xdut.xcore.vcmfb)[n]
let t_xp = v(xdut.xp)[n]
let offset_tp = v(tp)[n] - v(xdut.xp)[n]
let offset_tn = v(tn)[n] - v(xdut.xn)[n]
let offset_cm = v(xdut.xcore.vcmfb)[n] - v(vbn)[n] + v(vcmo)[n] - 0.5*(v(outp)[n] + v(outn)[n])
let offset_gfp = v(xdut.xsfp.g)[n] - v(xdut.xsfp.bb)[n]
let offset_gfn = v(xdut.xsfn.g)[n] - v(xdut.xsfn.bb)[n]
let supply = v(vdd)[n]
echo "settled: outputs $&t_outp $&t_outn, top plates $&t_tp $&t_tn, VCMFB $&t_cmfb"
alterparam tp_off = $&offset_tp
alterparam tn_off = $&offset_tn
alterparam cm_off = $&offset_cm
alterparam gfp_off = $&offset_gfp
alterparam gfn_off = $&offset_gfn
alterparam vstart = $&supply
alterparam istart = 50u
reset
option reltol=1e-4

* operating point against the settled transient
op
let err = 0
let d = abs(v(outp) - tran1.t_outp)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(outn) - tran1.t_outn)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(tp) - tran1.t_tp)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(tn) - tran1.t_tn)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(xdut.xcore.vcmfb) - tran1.t_cmfb)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(xdut.xp) - tran1.t_xp)
let err = (d gt err) * d + (d le err) * err
let op_error_mv = 1000*err
echo "op_error_mv = $&op_error_mv"

* voltage injection
alterparam vinj = 0.5
reset
ac dec 40 1e4 1e10
let tv = -(v(tp) - v(tn))/(v(otan) - v(otap))

* current injection
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 40 1e4 1e10
let iy = -(i(vbreakp) - i(vbreakn))
let ti = (2 - iy)/iy

* loop gain by double injection
let loop_gain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac crossover when loop_db=0 fall=1
meas ac phase_at_crossover find loop_phase at=crossover
let dc_loop_db = loop_db[0]
let pm_deg = 180 + phase_at_crossover
let crossover_mhz = crossover/1e6
echo "dc_loop_db = $&dc_loop_db"
echo "crossover_mhz = $&crossover_mhz"
echo "pm_deg = $&pm_deg"

* write the loop gain for the plots
set wr_vecnames
wrdata loop_gain.txt loop_gain
.endc
.end
