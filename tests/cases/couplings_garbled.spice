* extracted core cut short while it was written
.subckt core OUTP OUTN VDD VSS
C0 OUTP VDD 1.2f
C1 OUTN VDD 1.1f
C2 OUTP OUTN 0,3f
C3 OUTN VS