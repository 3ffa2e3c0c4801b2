* Clocks of the interleaved mode
.subckt ti_clock MCLK EN CLKA CLKB ENA ENB CHA VDD VSS

* synchronise EN to the rising edge of MCLK
* ENS then changes while MCLK is high, and EN low clears every flip-flop at once.
XSYNC1 ENM ENMN MCLK VDD EN VDD VSS sg13g2_dfrbp_1
XSYNC2 ENS ENSN MCLK ENM EN VDD VSS sg13g2_dfrbp_1

* divide MCLK by two on its falling edges
* QA and QB change a flip-flop delay after a falling edge, so they are steady through each high phase.
XMCLKB MCLKB MCLK VDD VSS sg13g2_inv_1
XDIV QA QB MCLKB QB ENS VDD VSS sg13g2_dfrbp_1

* gate MCLK into the channel clocks
XANDA CLKA MCLK QA VDD VSS sg13g2_and2_2    $ drives about 25 fF of clock_gen input and wiring
XANDB CLKB MCLK QB VDD VSS sg13g2_and2_2    $ as XANDA

* release each channel's clock generator while its clock is high
* A clock generator enabled with CLK high makes no edge, so its first hold is a falling edge of MCLK.
* Channel B takes ENA as its data, so it is released one MCLK period after channel A.
XRELA ENA ENAN CLKA ENS ENS VDD VSS sg13g2_dfrbp_1
XRELB ENB ENBN CLKB ENA ENS VDD VSS sg13g2_dfrbp_1

* name the channel that held last
XCHA CHA QB ENA VDD VSS sg13g2_and2_1

* wire load estimates
Cw_clka CLKA VSS 10f
Cw_clkb CLKB VSS 10f
Cw_ena ENA VSS 5f
Cw_enb ENB VSS 5f
Cw_ens ENS VSS 3f
Cw_enm ENM VSS 1f
Cw_qa QA VSS 3f
Cw_qb QB VSS 3f
Cw_mclkb MCLKB VSS 1f
Cw_cha CHA VSS 5f
.ends ti_clock
