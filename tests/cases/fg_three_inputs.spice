* Three-input floating gate
.subckt three A B C VSS
C1 A fg 100f
C2 B fg 200f
C3 fg C 300f
.ends three
