vesh psrr: supply rejection of the held output, differential and common mode
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice
.include ../netlist/bias_gen.spice
.include ../netlist/ota_core.spice
.include ../netlist/switched_core.spice
.include hold_fixture.inc

* top plates on the OTA inputs, as in vesh_th
vjoinp OTAN TP 0
vjoinn OTAP TN 0

.control
* 10 Gohm shunts from every node, with the step limit of loop, because the settling transient
* on the extracted core otherwise stops at a phase edge at some corners
option reltol=1e-4 method=gear rshunt=1e10

* settle with the clock running, ending in hold
tran 20p 540n 0 40p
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
if op_error_mv gt 5
  echo "error: the AC operating point is off the settled transient by more than 5 mV"
  quit 1
end

* supply ripple to the held outputs
alterparam supply_ac = 1
reset
ac dec 20 1e3 1e9
let supply_mag = mag(v(vdd))
let dm_mag = mag(v(outp) - v(outn))
let cm_mag = mag(0.5*(v(outp) + v(outn)))
let psrr_dm = db(supply_mag/dm_mag)
let psrr_cm = db(supply_mag/cm_mag)

* figures at 1 kHz, 1 MHz and 20 MHz
meas ac psrr_dm_db_1k find psrr_dm at=1e3
meas ac psrr_dm_db_1m find psrr_dm at=1e6
meas ac psrr_dm_db_20m find psrr_dm at=20e6
meas ac psrr_cm_db_1k find psrr_cm at=1e3
meas ac psrr_cm_db_20m find psrr_cm at=20e6

* write the rejection for the plots
set wr_vecnames
wrdata psrr.txt psrr_dm psrr_cm
.endc
.end
