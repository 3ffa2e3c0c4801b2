vesh noise: held-sample noise at 85 C, estimated from hold-state .noise plus kT/C
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice
.include ../netlist/bias_gen.spice
.include ../netlist/ota_core.spice

.param vstart=0 istart=0
.param tp_off=0 tn_off=0 cm_off=0 gp_off=0 gn_off=0

* supply, reference and trim 10, ramped up from zero in the transient
vdd VDD 0 pwl(0 {vstart} 10n {vdd})
ven EN 0 pwl(0 {vstart} 10n {vdd})
vtrim1 TRIM1 0 pwl(0 {vstart} 10n {vdd})
vtrim0 TRIM0 0 0
iref VDD IREF pwl(0 {istart} 10n 50u)
cref IREF 0 1p

* input at common mode through 100 ohm differential, ramped with the supply
vsp SP 0 pwl(0 {0.6*vstart/vdd} 10n 0.6) ac 1
vsn SN 0 pwl(0 {0.6*vstart/vdd} 10n 0.6)
rsp SP INP 50
rsn SN INN 50

* forty cycles at 40 MS/s from ideal phases, then hold, which is also the level at time zero.
* Phases high in hold ramp with the supply.
* The clock generator stays out because its latch has no reliable operating point at full supply,
* and 100 ohm stands for its drivers' output resistance.
vph1 PH1DRV 0 pulse(0 {vdd} 12.5n 50p 50p 12.2n 25n 40)
rph1drv PH1DRV PH1 100
vph1b PH1BDRV PH1BRAMP pulse(0 {-vdd} 12.5n 50p 50p 12.2n 25n 40)
rph1bdrv PH1BDRV PH1B 100
vph1bramp PH1BRAMP 0 pwl(0 {vstart} 10n {vdd})
vph1e PH1EDRV 0 pulse(0 {vdd} 12.5n 50p 50p 12.0n 25n 40)
rph1edrv PH1EDRV PH1E 100
vph2 PH2DRV PH2RAMP pulse(0 {-vdd} 12.3n 50p 50p 12.6n 25n 40)
rph2drv PH2DRV PH2 100
vph2ramp PH2RAMP 0 pwl(0 {vstart} 10n {vdd})
vph2b PH2BDRV 0 pulse(0 {vdd} 12.3n 50p 50p 12.6n 25n 40)
rph2bdrv PH2BDRV PH2B 100

* vesh_th wiring without the clock generator
XSIP INP XP PH1 PH1B VDD 0 bootstrap_switch
XSIN INN XN PH1 PH1B VDD 0 bootstrap_switch
XSFP OUTP XP PH2 PH2B VDD 0 bootstrap_switch wsw=8u cboot_w=17u
XSFN OUTN XN PH2 PH2B VDD 0 bootstrap_switch wsw=8u cboot_w=17u
XSAMP XP XN TP TN OUTP OUTN VCMT PH1 PH1B PH1E VDD 0 sampler
XCORE TN TP OUTP OUTN VCMO PH1 PH1B PH2 PH2B VBP VBPC VBNC VBN VREFP VREFN VDD 0 ota_core
XBIAS IREF EN TRIM1 TRIM0 VCMT VCMO VBP VBPC VBNC VBN VREFP VREFN VDD 0 bias_gen
xloadp OUTP 0 cap_cmim w=18.2u l=18.2u
xloadn OUTN 0 cap_cmim w=18.2u l=18.2u

* DC paths for the nodes that float in hold, noiseless and open at every frequency of interest.
* Each follows the node across its capacitor plus the settled difference, as stored charge does.
ltiep TP TIEP 1G
ltien TN TIEN 1G
ltiecm XCORE.VCMFB TIECM 1G
ltiegp XSFP.G TIEGP 1G
ltiegn XSFN.G TIEGN 1G
etiep TIEP 0 vol='v(xp) + tp_off'
etien TIEN 0 vol='v(xn) + tn_off'
etiecm TIECM 0 vol='v(vbn) - v(vcmo) + 0.5*(v(outp) + v(outn)) + cm_off'
etiegp TIEGP 0 vol='v(xsfp.bb) + gp_off'
etiegn TIEGN 0 vol='v(xsfn.bb) + gn_off'

* die temperature probe
rtemp TPROBE 0 1k
vtemp TPROBE 0 0

.control
option reltol=1e-4 method=gear

* settle with the clock running, ending in hold
tran 20p 1040n 0 100p
let n = length(time) - 1
if time[n] < 1039e-9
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
let settled = v(xcore.vcmfb)[n]
set t_cmfb = "$&settled"
let offset_tp = v(tp)[n] - v(xp)[n]
let offset_tn = v(tn)[n] - v(xn)[n]
let offset_cm = v(xcore.vcmfb)[n] - v(vbn)[n] + v(vcmo)[n] - 0.5*(v(outp)[n] + v(outn)[n])
let offset_gp = v(xsfp.g)[n] - v(xsfp.bb)[n]
let offset_gn = v(xsfn.g)[n] - v(xsfn.bb)[n]
let supply = v(vdd)[n]
alterparam tp_off = $&offset_tp
alterparam tn_off = $&offset_tn
alterparam cm_off = $&offset_cm
alterparam gp_off = $&offset_gp
alterparam gn_off = $&offset_gn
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
let d = abs(v(xcore.vcmfb) - $t_cmfb)
let err = (d gt err) * d + (d le err) * err
let op_error_mv = 1000*err
echo "op_error_mv = $&op_error_mv"

* sampling capacitor, OTA input capacitance and temperature at this corner
let cs = @c.xsamp.xcsp.c1[capacitance]
let cin = @n.xcore.xpairn.nsg13_lv_pmos[cgg] + @n.xcore.xpairn.nsg13_lv_pmos[cgsol] + @n.xcore.xpairn.nsg13_lv_pmos[cgdol]
let kelvin = @rtemp[temp] + 273.15
let beta = cs/(cs + cin)
echo "Cs $&cs F, OTA input $&cin F, feedback factor $&beta, $&kelvin K"

* sampled noise on both capacitors
let ktc = sqrt(2*1.380649e-23*kelvin/(beta*cs))
set ktc_value = "$&ktc"

* hold noise at the output, below and above 1 MHz
noise v(outp,outn) vsp dec 20 1e3 1e6
let low = onoise_total
set low_value = "$&low"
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
.endc
.end
