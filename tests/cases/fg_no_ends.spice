* Three-input floating gate cut off before its .ends
.subckt three A B C VSS
C1 A fg 100f
C2 B fg 200f
