* Gate-bootstrapped NMOS switch
.subckt bootstrap_switch IN OUT CK CKB VDD VSS wsw=28u cboot_w=26u

* main switch and linearizing helper
* The helper PMOS conducts only near the top of the swing, where body effect raises the NMOS Ron.
* At half of wsw it cuts the Ron change over 0.37 to 0.83 V from about 18 % to under 10 % at ss_cold.
* A wider helper flattens Ron further but bends the curve, which raises the differential third harmonic.
Xsw OUT G IN VSS sg13_lv_nmos w={wsw} l=0.13u ng={max(1, floor(wsw/2e-6 + 0.5))}               $ 28u keeps Ron near 40 ohm at ss_cold
Xhelp OUT CKB IN VDD sg13_lv_pmos w={wsw/2} l=0.13u ng={max(1, floor(wsw/4e-6 + 0.5))}                $ flattens Ron over the swing

* boost capacitor, bottom plate on the driven node
Xboot BT BB cap_cmim w={cboot_w} l={cboot_w}    $ 26u gives 1.0 pF, about 11 times the gate node load

* charge the capacitor to VDD while off
* Wells of Xcharge and Xtop sit on BT, which rises above VDD while the switch is on, so no well junction is forward biased.
Xcharge BT G VDD BT sg13_lv_pmos w=2u l=0.13u ng=1       $ recharges the capacitor with a time constant under 1 ns
Xbottom BB CKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1    $ in series with Xcharge, same strength

* connect the capacitor across gate and input while on
Xtop G Z BT BT sg13_lv_pmos w={wsw/4} l=0.13u ng={max(1, floor(wsw/8e-6 + 0.5))}        $ scaled with wsw so both sizes turn on alike
Xinput BB G IN VSS sg13_lv_nmos w={wsw/6} l=0.13u ng={max(1, floor(wsw/12e-6 + 0.5))}   $ scaled with wsw, carries the bottom-plate charge
Xzup Z CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1         $ only moves node Z
Xzstart Z CK BB VSS sg13_lv_nmos w=1u l=0.13u ng=1       $ only moves node Z
Xzhold Z G BB VSS sg13_lv_nmos w=1u l=0.13u ng=1         $ lets Z follow V(IN) so Xtop never sees more than VDD

* discharge the gate while off
* Xrelief keeps the boosted gate off the drain of Xoff, and Xtpull parks their middle node at VDD while on.
Xrelief G VDD T VSS sg13_lv_nmos w={wsw/6} l=0.13u ng={max(1, floor(wsw/12e-6 + 0.5))}  $ scaled with wsw so both sizes open alike
Xoff T CKB VSS VSS sg13_lv_nmos w={wsw/6} l=0.13u ng={max(1, floor(wsw/12e-6 + 0.5))}   $ as Xrelief
Xtpull T CKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1    $ only holds node T

* wire load estimates
* BT also carries the wells of Xcharge and Xtop.
Cw_g G VSS 6f
Cw_bt BT VSS 12f
Cw_bb BB VSS 6f
Cw_z Z VSS 2f
Cw_t T VSS 1f
.ends bootstrap_switch
