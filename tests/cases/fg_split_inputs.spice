* Three-input floating gate, each input split over several capacitors
.subckt split A B C VSS
C1a A fg 60f
C1b fg A 40f
C2a B fg 100f
C2b B fg 100f
C3 fg C 300f
.ends split
