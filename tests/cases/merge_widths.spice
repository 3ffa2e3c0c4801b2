* unequal finger widths, wide first on A and narrow first on B
.subckt widths A B G VSS
X1 A G VSS VSS sg13_lv_pmos ad=1.9p pd=12u as=1.9p ps=12u w=10u l=0.5u
X2 A G VSS VSS sg13_lv_pmos ad=0.95p pd=7u as=0.95p ps=7u w=5u l=0.5u
X3 B G VSS VSS sg13_lv_pmos ad=0.95p pd=7u as=0.95p ps=7u w=5u l=0.5u
X4 B G VSS VSS sg13_lv_pmos ad=1.9p pd=12u as=1.9p ps=12u w=10u l=0.5u
.ends widths
