* Comparator array with bit 6 at 65 units: C_U = 768 / 127 fF, bits 0 to 5 each 0.78125% light
.subckt fgcomp RAMP TH T0 T1 T2 T3 T4 T5 T6 VSS
CR fg RAMP 1.5p
CTH fg TH 2.1p
C0 fg T0 6f
C1 fg T1 12f
C2 fg T2 24f
C3 fg T3 48f
C4 fg T4 96f
C5 fg T5 192f
C6 fg T6 390f
CG fg VSS 300f
.ends fgcomp
