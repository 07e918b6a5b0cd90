* Three-input floating gate with the capacitor from B left out
.subckt three A B C VSS
C1 A fg 100f
C3 fg C 300f
.ends three
