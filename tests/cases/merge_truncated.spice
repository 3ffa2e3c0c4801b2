* cut off before its end
.subckt truncated A G VSS
X1 A G VSS VSS sg13_lv_nmos ad=1.9p pd=12u as=1.9p ps=12u w=10u l=1u
X2 A G VSS VSS sg13_lv_nmos ad=1.9p pd=12u as=1.9p ps=12u w=10u l=1u
