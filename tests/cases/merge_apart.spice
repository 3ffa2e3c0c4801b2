* devices that differ in one terminal or in length
.subckt apart A B G H VSS
X1 A G VSS VSS sg13_lv_nmos ad=1.9p pd=12u as=1.9p ps=12u w=10u l=1u
X2 A H VSS VSS sg13_lv_nmos ad=1.9p pd=12u as=1.9p ps=12u w=10u l=1u
X3 B G VSS VSS sg13_lv_nmos ad=1.9p pd=12u as=1.9p ps=12u w=10u l=1u
X4 B G VSS VSS sg13_lv_nmos ad=1.9p pd=12u as=1.9p ps=12u w=10u l=0.5u
X5 A G VSS B sg13_lv_nmos ad=1.9p pd=12u as=1.9p ps=12u w=10u l=1u
.ends apart
