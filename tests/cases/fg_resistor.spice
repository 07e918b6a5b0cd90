* Gate tied to its input through a resistor, so not floating
.subckt tied A VSS
C1 A fg 100f
R1 fg VSS 1meg
.ends tied
