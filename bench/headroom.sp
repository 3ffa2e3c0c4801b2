headroom: OTA device margins over the output swing
.include ../netlist/ota_core.spice
.include ../netlist/bias_gen.spice

.param vset=0 cm_offset=0 lbig=1g cbig=1p vstart=0 istart=0 rfb=10 trim1=1 trim0=0

* supply, reference and trim code 10, ramped up from zero in the transient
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

* DC feedback to the inputs at VCMT, which sets the output difference to vset
EFBP fbp 0 vol='v(vcmt) - 0.5*(v(outp) - v(outn) - vset)'
EFBN fbn 0 vol='v(vcmt) + 0.5*(v(outp) - v(outn) - vset)'
LFBP fbp inp {lbig}
LFBN fbn inn {lbig}
RFBP fbp inp {rfb}
RFBN fbn inn {rfb}

* CMFB control node follows the output common mode, as in ota_ac
LCM XCORE.VCMFB cmset {lbig}
ECMSET cmset 0 vol='v(vbn) - v(vcmo) + 0.5*(v(outp) + v(outn)) + cm_offset'

.control
set noaskquit
option reltol=1e-4 method=gear

* power up and settle the CMFB with the clock running, ending in hold
tran 20p 1012n 0 100p
let n = length(time) - 1
if time[n] < 1011e-9
  echo "error: the settling transient stopped early"
  quit 1
end
let offset = v(xcore.vcmfb)[n] - v(vbn)[n] + v(vcmo)[n] - 0.5 * (v(outp)[n] + v(outn)[n])
alterparam cm_offset = $&offset
let vsup = v(vdd)[n]
alterparam vstart = $&vsup
alterparam istart = 50u

* sweep the output difference over the swing, 0.4 V being 0.2 V a side from the common mode
set nmos = ( xsinkp xsinkn xsinkcp xsinkcn xncasp xncasn xbnsinkip xbnsinkrp xbnsinkin xbnsinkrn xbncasip xbncasrp xbncasin xbncasrn xbptailp xbptailn xbppairip xbppairrp xbppairin xbppairrn xbpmirrp xbpmirop xbpmirrn xbpmiron )
set pmos = ( xtail xpairp xpairn xpcasp xpcasn xloadp xloadn xbntailp xbntailn xbnpairip xbnpairrp xbnpairin xbnpairrn xbnmirrp xbnmirop xbnmirrn xbnmiron xbpsrcip xbpsrcrp xbpsrcin xbpsrcrn xbpcasip xbpcasrp xbpcasin xbpcasrn )
set least = 1
set worst = none
set worst_at = 0
foreach difference -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4
  alterparam vset = $difference
  reset
  op
  let out_low = min(v(outp), v(outn))
  let out_high = max(v(outp), v(outn))
  let least_here = 1
  set worst_here = none
  foreach device $nmos
    let margin = @n.xcore.{$device}.nsg13_lv_nmos[vds] - @n.xcore.{$device}.nsg13_lv_nmos[vdss]
    if margin < least_here
      let least_here = margin
      set worst_here = $device
    end
  end
  foreach device $pmos
    let margin = abs(@n.xcore.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xcore.{$device}.nsg13_lv_pmos[vdss])
    if margin < least_here
      let least_here = margin
      set worst_here = $device
    end
  end
  let least_mv = 1000 * least_here
  echo "difference $difference V, outputs $&out_low V to $&out_high V: least margin $&least_mv mV ($worst_here)"

  * keep the least over the sweep in variables, because each operating point is a new plot
  let least_before = $least
  if least_here < least_before
    set least = "$&least_here"
    set worst = $worst_here
    set worst_at = $difference
  end
end

* margin of every main device at the ends of the swing
foreach difference -0.4 0.4
  alterparam vset = $difference
  reset
  op
  foreach device xsinkp xsinkn xsinkcp xsinkcn xncasp xncasn
    let margin_mv = 1000 * (@n.xcore.{$device}.nsg13_lv_nmos[vds] - @n.xcore.{$device}.nsg13_lv_nmos[vdss])
    let vdsat_mv = 1000 * @n.xcore.{$device}.nsg13_lv_nmos[vdss]
    echo "difference $difference V: $device VDSsat $&vdsat_mv mV, margin $&margin_mv mV"
  end
  foreach device xtail xpairp xpairn xpcasp xpcasn xloadp xloadn
    let margin_mv = 1000 * (abs(@n.xcore.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xcore.{$device}.nsg13_lv_pmos[vdss]))
    let vdsat_mv = 1000 * abs(@n.xcore.{$device}.nsg13_lv_pmos[vdss])
    echo "difference $difference V: $device VDSsat $&vdsat_mv mV, margin $&margin_mv mV"
  end
end

* report the device of least margin
let headroom_mv = 1000 * $least
echo "least margin at difference $worst_at V in $worst"
echo "headroom_mv = $&headroom_mv"
.endc
.end
