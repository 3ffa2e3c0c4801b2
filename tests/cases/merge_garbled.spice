* a transistor with a width that is not a number
.subckt garbled A G VSS
X1 A G VSS VSS sg13_lv_nmos ad=1.9p pd=12u as=1.9p ps=12u w=ten l=1u
X2 A G VSS VSS sg13_lv_nmos ad=1.9p pd=12u as=1.9p ps=12u w=10u l=1u
.ends garbled
