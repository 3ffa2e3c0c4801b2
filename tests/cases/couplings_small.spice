* small extracted core with known couplings
.subckt core INP INN OUTP OUTN VBP VBN VDD VSS
X0 OUTP INP xp VSS sg13_lv_nmos w=1u l=0.13u
X1 OUTN INN xn VSS sg13_lv_nmos w=1u l=0.13u
C0 yp VDD 2.0e-15
C1 VDD yn 1.5f
C2 YP vdd 0.5f
C3 xp OUTN 0.4e-15
C4 OUTP XN 0.6e-15
C5 xp OUTP 1e-15
C6 OUTN xn 1.0e-15
C7 XN XP 0.3f
C8 VBP VDD 3f
C9 VBN VSS 2f
C10 VBP yp 0.2f
C11 yn VBP
+ 400a
C12 VSS VSS 1f
.ends core
