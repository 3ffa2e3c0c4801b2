* three parallel fingers, one reversed, beside a lone device
.subckt pair A B G VSS
X1 A G VSS VSS sg13_lv_nmos ad=1.9p pd=12u as=3.4p ps=22u w=10u l=1u pre_layout=0
X2 VSS G A VSS sg13_lv_nmos ad=1.9p pd=12u as=1.9p ps=12u w=10u l=1u pre_layout=0
X3 A G VSS VSS sg13_lv_nmos ad=1.9p pd=12u as=3.4p ps=22u w=10u l=1u pre_layout=0
X4 B G VSS VSS sg13_lv_nmos ad=1.9p pd=12u as=1.9p ps=12u w=10u l=1u pre_layout=0
C1 A VSS 2.5f
X5 A B cap_cmim l=4u w=4u
.ends pair
