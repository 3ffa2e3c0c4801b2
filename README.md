# vesh

vesh is a 10-bit, 40 MS/s fully differential track-and-hold on IHP SG13G2 (1.2 V core devices), built to sit in front of the ADC of an optical-link receiver. It tracks a 0.8 Vpp differential input from the transimpedance amplifier while CLK is high and holds it on OUTP and OUTN, at a 0.6 V common mode, from the falling edge of CLK until the next rising edge. Every block is at transistor level on the PDK's devices, resistors and capacitors.

```
           PH1
 INP ───────/ ────┬─ XP ─┤├─ TP ──────────┐  ┌──────────┐
                  │     Cs+               └──┤-        +├──┬───── OUTP
                  │                          │ ota_core │  │
                  │                       ┌──┤+        -├──┼──┬── OUTN
 INN ───────/ ────┼─┬─ XN ─┤├─ TN ────────┘  └──────────┘  │  │
           PH1    │ │     Cs-                              │  │
                  │ └──────────── / PH2 ───────────────────┼──┘
                  └────────────── / PH2 ───────────────────┘

 TP, TN to VCMT on PH1E           OUTP to OUTN on PH1 (reset)
 CLK, EN ──> clock_gen ──> PH1, PH1E, PH2
 IREF, TRIM1:0, EN ──> bias_gen ──> OTA bias, booster references, VCMT, VCMO
```

In track (PH1 high) the bootstrapped input switches connect INP and INN to the bottom plates XP and XN, PH1E holds the top plates TP and TN at VCMT, and the reset switch shorts OUTP to OUTN. PH1E falls first and fixes the sampled charge with a switch whose gate drive does not depend on the signal. After a non-overlap gap PH2 connects each bottom plate to its own output (flip-around), and the OTA drives the held value onto the ADC's load. The OTA is a gain-boosted folded cascode with a PMOS input pair and a switched-capacitor CMFB acting on half of the NMOS sinks.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V, ground |
| INP, INN | input | 0.8 Vpp differential full scale, common mode 0.6 V, 100 ohm differential source |
| OUTP, OUTN | output | held sample, common mode VCMO (VDD/2), each loaded by 0.5 pF |
| CLK | input | 40 MHz, 50 % duty, 50 ps edges, high tracks, the falling edge holds |
| EN | input | high enables; low shunts IREF to VSS, turns every bias current and the VCMO divider off and holds the clocks in track |
| IREF | input | 50 uA reference current into the pin |
| TRIM1, TRIM0 | input | static OTA bias trim, 75 % (00), 87.5 % (01), 100 % (10) and 112.5 % (11) |

## Cells

| Cell | File | Contents |
|---|---|---|
| vesh_th | netlist/vesh_th.spice | top level, wiring only |
| bootstrap_switch | netlist/bootstrap_switch.spice | bootstrapped NMOS switch, used on PH1 at the inputs and on PH2 for the flip-around |
| sampler | netlist/sampler.spice | Cs+ and Cs- (cap_cmim, PLUS on the top plate), PH1E top-plate switches, PH1 output reset |
| ota | netlist/ota.spice | gain-boosted folded-cascode OTA, four boosters |
| cmfb | netlist/cmfb.spice | switched-capacitor CMFB |
| ota_core | netlist/ota_core.spice | ota with cmfb, the block to be drawn |
| bias_gen | netlist/bias_gen.spice | cascode bias from IREF, trim, booster references, VCMT replica, VCMO divider, power-down |
| clock_gen | netlist/clock_gen.spice | non-overlapping two-phase clock with early PH1E |

The OTA's widths come from gm/ID tables of the PDK models. `make sizes` sweeps both core devices in ngspice (`python3 -m vesh.gmid`), then turns the plan in sizing/ota_plan.toml into sizing/ota_sizes.csv (`python3 -m vesh.size`). Each OTA device in netlist/ota.spice carries the same gm/ID, ID/W, L, W and current in its comment.

RESULTS

## Set-up

You need ngspice with the PDK's OSDI models (PDK_ROOT pointing at the ihp-sg13g2 kit), GNU make, Python 3.11 and `signoff`, the sign-off command of this machine. The project's sign-off is `signoff run`; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in signoff/pending with its reason.

```
python3 -m pip install numpy scipy matplotlib pytest
make test
```

`make test` builds the gm/ID tables from source, runs the Python tests and runs `signoff run` on each configuration in signoff/. `bash .ci/run` does the same after installing what it needs. `make` runs the whole circuit at typical (function, settle, power and sfdr testbenches) and prints its figures. While you work on one block, run one testbench at one corner:

```
signoff sim signoff/vesh.toml settle --corner tt
```

`make switch` and `make clock` run the bootstrap switch and clock generator testbenches at every corner.

## Documents

- doc/design_review.rst: the findings of the plan's reviews, each with the test or run that covers it
- doc/failures.rst: design failures found so far, with cause and fix
