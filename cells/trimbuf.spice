* Trim code complements
.subckt trimbuf VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ NTRIM0 NTRIM1 NTRIM2 NTRIM3 NTRIM4 NTRIM5 NTRIM6

* Invert each static bit once for both halves' switches to VSS
* Minimum inverters, since the code is static while a half runs and the widest
* load, bit 6's two 32 um switches, still settles within a nanosecond.
xmb0n NTRIM0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb0p NTRIM0 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb1n NTRIM1 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb1p NTRIM1 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb2n NTRIM2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb2p NTRIM2 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb3n NTRIM3 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb3p NTRIM3 TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb4n NTRIM4 TRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb4p NTRIM4 TRIM4 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb5n NTRIM5 TRIM5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb5p NTRIM5 TRIM5 VDD VDD sg13_lv_pmos w=1u l=0.13u
xmb6n NTRIM6 TRIM6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb6p NTRIM6 TRIM6 VDD VDD sg13_lv_pmos w=1u l=0.13u

.ends trimbuf
