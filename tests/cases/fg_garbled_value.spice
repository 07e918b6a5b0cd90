* Three-input floating gate with a letter O typed for a zero
.subckt three A B C VSS
C1 A fg 100f
C2 B fg 2O0f
C3 fg C 300f
.ends three
