* Floating gate on kit devices
.subckt kit IN S VSS
XC1 IN fg cap_cmim w=2u l=2u
XW fg VSS cparasitic c=20f
XM1 D fg S VSS sg13_lv_nmos w=16u
+ l=1u ng=4
.ends kit
