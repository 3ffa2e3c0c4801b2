vesh noise: held-sample noise at 85 C, estimated from hold-state .noise plus kT/C
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice
.include ../netlist/bias_gen.spice
.include ../netlist/ota_core.spice
.include ../netlist/switched_core.spice
.include hold_fixture.inc

.param vforce=0 cforce=1e-18 iplate=0

* top plates on the OTA inputs, as in vesh_th
vjoinp OTAN TP 0
vjoinn OTAP TN 0

* output drive and top-plate injection for the feedback factor, open at DC
* A 1 F coupling capacitor forces the outputs at AC while the operating point stays the settled one.
vforcep FORCEP 0 dc 0 ac {vforce}
vforcen FORCEN 0 dc 0 ac {-vforce}
cforcep FORCEP OUTP {cforce}
cforcen FORCEN OUTN {cforce}
iplatep 0 TP dc 0 ac {iplate}
iplaten 0 TN dc 0 ac {-iplate}

* die temperature probe
rtemp TPROBE 0 1k
vtemp TPROBE 0 0

.control
* 10 Gohm shunts from every node, because with the configuration's 1 Tohm the settling
* transient stopped at some corners at a phase edge on the extracted core. They moved the
* held-sample noise by under 0.01 uV.
option reltol=1e-4 method=gear rshunt=1e10

* settle with the clock running, ending in hold
* A 50 ps step limit in the last 100 ns, because with 100 ps the extracted core stopped some
* corners at a phase edge with 'timestep too small'. Before that the step is limited by the
* truncation error alone.
* Without a tmax, ngspice limits the step to the time step, or with nostepsizelimit to a
* fiftieth of the run, and resume reads that variable again. delete all clears the stop,
* which would otherwise halt resume at once. Options set between stop and resume do not
* reach the resumed run, so the tolerances stay the same throughout.
set nostepsizelimit
stop when time > 440n
tran 50p 540n
unset nostepsizelimit
delete all
resume
let n = length(time) - 1
if time[n] < 539e-9
  echo "error: the settling transient stopped early"
  quit 1
end
let settled = v(outp)[n]
set t_outp = "$&settled"
let settled = v(outn)[n]
set t_outn = "$&settled"
let settled = v(tp)[n]
set t_tp = "$&settled"
let settled = v(tn)[n]
set t_tn = "$&settled"
let settled = v(xdut.xcore.vcmfb)[n]
set t_cmfb = "$&settled"
let offset_tp = v(tp)[n] - v(xdut.xp)[n]
let offset_tn = v(tn)[n] - v(xdut.xn)[n]
let offset_cm = v(xdut.xcore.vcmfb)[n] - v(vbn)[n] + v(vcmo)[n] - 0.5*(v(outp)[n] + v(outn)[n])
let offset_gfp = v(xdut.xsfp.g)[n] - v(xdut.xsfp.bb)[n]
let offset_gfn = v(xdut.xsfn.g)[n] - v(xdut.xsfn.bb)[n]
let supply = v(vdd)[n]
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
let d = abs(v(outp) - $t_outp)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(outn) - $t_outn)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(tp) - $t_tp)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(tn) - $t_tn)
let err = (d gt err) * d + (d le err) * err
let d = abs(v(xdut.xcore.vcmfb) - $t_cmfb)
let err = (d gt err) * d + (d le err) * err
let op_error_mv = 1000*err
echo "op_error_mv = $&op_error_mv"
let kelvin = @rtemp[temp] + 273.15
set kelvin_value = "$&kelvin"

* feedback factor, top plates against the driven outputs at 1 MHz
alterparam cforce = 1
alterparam vforce = 0.5
reset
ac lin 1 1e6 1e6
let beta = real((v(tp) - v(tn))/(v(outp) - v(outn)))
set beta_value = "$&beta"

* whole top-plate capacitance, from a current injected with the outputs held
alterparam vforce = 0
alterparam iplate = 1
reset
ac lin 1 1e6 1e6
let plate = mag(v(tp) - v(tn))
let ctotal = 2/(2*pi*1e6*plate)

* sampling capacitor, the feedback factor's share of the top plate
let beta = $beta_value
let cs = beta*ctotal
echo "feedback factor $&beta, top plate $&ctotal F, Cs $&cs F, $kelvin_value K"

* sampled noise on both capacitors
let ktc = sqrt(2*1.380649e-23*$kelvin_value/(beta*cs))
set ktc_value = "$&ktc"

* hold noise at the output, below and above 1 MHz
alterparam iplate = 0
alterparam cforce = 1e-18
alterparam input_ac = 1
reset
noise v(outp,outn) vsp dec 20 1e3 1e6
let low = onoise_total
set low_value = "$&low"

* write the lower noise density for the plots
* Each noise run leaves its density in the plot before its totals.
set wr_vecnames
setplot previous
wrdata noise_density_low.txt onoise_spectrum

noise v(outp,outn) vsp dec 20 1e6 1e10
let high = onoise_total
set high_value = "$&high"

* noise of the held sample, referred to the input by the unity gain of the flip-around stage
let ktc_uv = 1e6*$ktc_value
let lf_uv = 1e6*$low_value
let hold_uv = 1e6*sqrt($low_value^2 + $high_value^2)
let noise_uv = sqrt(ktc_uv^2 + hold_uv^2)
echo "Estimate from .noise in hold plus kT/C, not a periodic noise analysis"
echo "ktc_uv = $&ktc_uv"
echo "lf_uv = $&lf_uv"
echo "hold_uv = $&hold_uv"
echo "noise_uv = $&noise_uv"

* write the upper noise density for the plots
setplot previous
wrdata noise_density_high.txt onoise_spectrum
.endc
.end
