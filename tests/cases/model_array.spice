* Hand-worked comparator array: C_R 1.5 pF, C_TH 2.1 pF, C_U 6 fF
.subckt fgcomp RAMP TH T0 T1 T2 T3 T4 T5 T6 VSS
CR fg RAMP 1.5p
CTH fg TH 2.1p
C0 fg T0 6f
C1 fg T1 12f
C2 fg T2 24f
C3 fg T3 48f
C4 fg T4 96f
C5 fg T5 192f
C6 fg T6 384f
CG fg VSS 300f
.ends fgcomp
