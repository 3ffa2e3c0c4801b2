* hold-state testbench fixture

* state 0 ends the transient in hold, state 1 in track
.param state=0 vstart=0 istart=0 input_ac=0 supply_ac=0
.param tp_off=0 tn_off=0 cm_off=0 gfp_off=0 gfn_off=0

* supply, reference and trim code (10 unless trim1 and trim0 are set), ramped up from zero in the transient
.param trim1=1 trim0=0
vdd VDD 0 pwl(0 {vstart} 10n {vdd}) ac {supply_ac}
ven EN 0 pwl(0 {vstart} 10n {vdd})
vtrim1 TRIM1 0 pwl(0 {trim1*vstart} 10n {trim1*vdd})
vtrim0 TRIM0 0 pwl(0 {trim0*vstart} 10n {trim0*vdd})
iref VDD IREF pwl(0 {istart} 10n 50u)
cref IREF 0 1p

* input at common mode through 100 ohm differential, ramped with the supply
vsp SP 0 pwl(0 {0.6*vstart/vdd} 10n 0.6) ac {input_ac}
vsn SN 0 pwl(0 {0.6*vstart/vdd} 10n 0.6)
rsp SP INP 50
rsn SN INN 50
* source capacitance
* Without it the inputs carry only the switches' junctions, and the settling transient
* stopped on INP or INN at a phase edge with 'timestep too small' at some corners.
cinp INP 0 1p
cinn INN 0 1p

* twenty cycles at 40 MS/s from ideal phases, ending in the state under test
* Forty cycles gave the same held-sample noise within 0.001 uV at ss_hot in twice the CPU time.
* The state is also the level at time zero, so the AC operating point is that state, and each
* phase ramps with the supply to it. The clock generator stays out because its latch has no
* reliable operating point at full supply, and 100 ohm stands for its drivers' output resistance.
vph1 PH1DRV PH1RAMP pulse(0 {(1-2*state)*vdd} {12.5n+state*12.25n} 50p 50p {12.2n+state*0.55n} 25n 20)
rph1drv PH1DRV PH1 100
vph1ramp PH1RAMP 0 pwl(0 {state*vstart} 10n {state*vdd})
vph1b PH1BDRV PH1BRAMP pulse(0 {(2*state-1)*vdd} {12.5n+state*12.25n} 50p 50p {12.2n+state*0.55n} 25n 20)
rph1bdrv PH1BDRV PH1B 100
vph1bramp PH1BRAMP 0 pwl(0 {(1-state)*vstart} 10n {(1-state)*vdd})
vph1e PH1EDRV PH1ERAMP pulse(0 {(1-2*state)*vdd} {12.5n+state*12.05n} 50p 50p {12.0n+state*0.95n} 25n 20)
rph1edrv PH1EDRV PH1E 100
vph1eramp PH1ERAMP 0 pwl(0 {state*vstart} 10n {state*vdd})
vph2 PH2DRV PH2RAMP pulse(0 {(2*state-1)*vdd} {12.3n+state*12.65n} 50p 50p {12.6n-state*0.25n} 25n 20)
rph2drv PH2DRV PH2 100
vph2ramp PH2RAMP 0 pwl(0 {(1-state)*vstart} 10n {(1-state)*vdd})
vph2b PH2BDRV PH2BRAMP pulse(0 {(1-2*state)*vdd} {12.3n+state*12.65n} 50p 50p {12.6n-state*0.25n} 25n 20)
rph2bdrv PH2BDRV PH2B 100
vph2bramp PH2BRAMP 0 pwl(0 {state*vstart} 10n {state*vdd})

* switched core, its bias and the converter DAC load
* The deck joins the top plates TP and TN to the OTA inputs OTAN and OTAP.
xdut INP INN OUTP OUTN TP TN OTAN OTAP VCMT VCMT PH1 PH1B PH1E PH2 PH2B
+ VCMO VBP VBPC VBNC VBN VREFP VREFN VDD 0 switched_core
xbias IREF EN TRIM1 TRIM0 VCMT VCMO VBP VBPC VBNC VBN VREFP VREFN VDD 0 bias_gen
xloadp OUTP 0 cap_cmim w=18.2u l=18.2u
xloadn OUTN 0 cap_cmim w=18.2u l=18.2u

* DC paths for the nodes that float in hold, noiseless and open at every frequency of interest
* Each follows the node across its capacitor plus the settled difference, as stored charge does,
* so the operating point needs no microvolt accuracy. The CMFB tie follows the output common mode
* as the refresh capacitors do.
ltiep TP TIEP 1G
ltien TN TIEN 1G
ltiecm xdut.xcore.vcmfb TIECM 1G
ltiegfp xdut.xsfp.g TIEGFP 1G
ltiegfn xdut.xsfn.g TIEGFN 1G
etiep TIEP 0 vol='v(xdut.xp) + tp_off'
etien TIEN 0 vol='v(xdut.xn) + tn_off'
etiecm TIECM 0 vol='v(vbn) - v(vcmo) + 0.5*(v(outp) + v(outn)) + cm_off'
etiegfp TIEGFP 0 vol='v(xdut.xsfp.bb) + gfp_off'
etiegfn TIEGFN 0 vol='v(xdut.xsfn.bb) + gfn_off'
