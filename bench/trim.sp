vesh trim: OTA currents over the four trim codes, and supply current with EN low
.include ../netlist/bootstrap_switch.spice
.include ../netlist/sampler.spice
.include ../netlist/bias_gen.spice
.include ../netlist/clock_gen.spice
.include ../netlist/ota_core.spice
.include ../netlist/switched_core.spice
.include ../netlist/vesh_th.spice

* VDD starts at vstart, zero in the transient and full in the final operating point
.param vstart=0

* IREF from a supply of its own, so that VDD carries only what vesh draws
vdd VDD 0 pwl(0 {vstart} 1n {vdd})
vrefsupply REFSUPPLY 0 {vdd}
iref REFSUPPLY IREF 50u
cref IREF 0 1p

* EN low to 20 ns, then codes 10, 00, 01 and 11, 250 ns each
* A code change moves the sinks' current for over 150 ns, through VBN and the booster references:
* read from 100 to 150 ns after each change, the ratio error rose by up to 0.26 % at ss_hot.
ven EN 0 pwl(0 0 20n 0 20.05n {vdd})
vtrim1 TRIM1 0 pwl(0 {vstart} 1n {vdd} 270n {vdd} 270.05n 0 770n 0 770.05n {vdd})
vtrim0 TRIM0 0 pwl(0 0 520n 0 520.05n {vdd})

* zero input, 40 MS/s once enabled
vsp SP 0 0.6
vsn SN 0 0.6
rsp SP INP 50
rsn SN INN 50
vck CK 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
rck CK CLK 50
xloadp OUTP 0 cap_cmim w=18.2u l=18.2u
xloadn OUTN 0 cap_cmim w=18.2u l=18.2u
xdut INP INN OUTP OUTN CLK EN IREF TRIM1 TRIM0 VDD 0 vesh_th

.option method=gear reltol=1e-4 klu
.save i(vdd) v(vdd) @n.xreplicatail.nsg13_lv_pmos[ids] @n.xreplicasink.nsg13_lv_nmos[ids]
+ @n.xreplicaload.nsg13_lv_pmos[ids]

* replicas of the tail XTAIL, the sink XSINKP and the load XLOADP at their terminal voltages
* Extraction renumbers the core's devices, so the currents come from these copies, whose sizes
* must follow netlist/ota_core.spice. They draw nothing from VDD, so i(vdd) stays vesh's own.
breplicavdd REPLICAVDD 0 v=v(vdd)
breplicavbp REPLICAVBP 0 v=v(xdut.vbp)
breplicavbn REPLICAVBN 0 v=v(xdut.vbn)
breplicatail REPLICATAIL 0 v=v(xdut.xswitched.xcore.tail)
xreplicatail REPLICATAIL REPLICAVBP REPLICAVDD REPLICAVDD sg13_lv_pmos w=213.7u l=0.5u ng=20
breplicasink REPLICASINK 0 v=v(xdut.xswitched.xcore.xp)
xreplicasink REPLICASINK REPLICAVBN 0 0 sg13_lv_nmos w=56.7u l=1u ng=5
breplicaload REPLICALOAD 0 v=v(xdut.xswitched.xcore.yp)
xreplicaload REPLICALOAD REPLICAVBP REPLICAVDD REPLICAVDD sg13_lv_pmos w=149.31u l=0.5u ng=14

.control
tran 50p 1020n 0 100p

* mean currents over the last two cycles of each code
let tail = -@n.xreplicatail.nsg13_lv_pmos[ids]
let sink = @n.xreplicasink.nsg13_lv_nmos[ids]
let load = -@n.xreplicaload.nsg13_lv_pmos[ids]
set worst = 0
foreach device tail sink load
  meas tran at10 avg $device from=220n to=270n
  meas tran at00 avg $device from=470n to=520n
  meas tran at01 avg $device from=720n to=770n
  meas tran at11 avg $device from=970n to=1020n
  let e00 = 100*abs(at00/(0.75*at10) - 1)
  let e01 = 100*abs(at01/(0.875*at10) - 1)
  let e11 = 100*abs(at11/(1.125*at10) - 1)
  let ua10 = 1e6*at10
  echo "$device: $&ua10 uA at code 10, ratio errors $&e00 % (00), $&e01 % (01), $&e11 % (11)"
  foreach error $&e00 $&e01 $&e11
    if $error > $worst
      set worst = $error
    end
  end
end
let ratio_error_pct = $worst
echo "ratio_error_pct = $&ratio_error_pct"

* static supply current with EN low, from an operating point at full supply, because
* the decoupling capacitors are still charging through subthreshold devices at 100 ns.
* The operating point needs shunts from every node, and gmin stepping from the start, to
* converge with the bias off. The shunts' own current falls as 1/R, so the operating point
* runs with 1 Gohm and 2 Gohm shunts and the figure is extrapolated to none.
let supply = v(vdd)[length(time) - 1]
alterparam vstart = $&supply
reset
option rshunt=1e9 noopiter
op
let shunted = -1e6*i(vdd)
set with_1g = "$&shunted"
echo "supply current with 1 Gohm shunts $with_1g uA"
reset
option rshunt=2e9 noopiter
op
let shunted = -1e6*i(vdd)
set with_2g = "$&shunted"
echo "supply current with 2 Gohm shunts $with_2g uA"
let disabled_ua = 2*$with_2g - $with_1g
echo "disabled_ua = $&disabled_ua"
.endc
.end
