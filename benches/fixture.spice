* Testbench drivers

* Two kit inverters give the real edges and source impedance of a logic driver
.subckt driver IN OUT VDD VSS
XP1 MID IN VDD VDD sg13_lv_pmos w=2u l=0.13u
XN1 MID IN VSS VSS sg13_lv_nmos w=1u l=0.13u
XP2 OUT MID VDD VDD sg13_lv_pmos w=2u l=0.13u
XN2 OUT MID VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends driver

* Static trim code from the parameter code, each bit through a kit inverter
* The code does not change during a run, so one inverter gives each pin a logic
* driver's source impedance, and each source holds its bit's complement.
.subckt inverter IN OUT VDD VSS
XP OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u
XN OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends inverter

.subckt codebus T0 T1 T2 T3 T4 T5 T6 VDD VSS
VB0 B0 VSS {vdd*(1-floor(code/1)+2*floor(code/2))}
VB1 B1 VSS {vdd*(1-floor(code/2)+2*floor(code/4))}
VB2 B2 VSS {vdd*(1-floor(code/4)+2*floor(code/8))}
VB3 B3 VSS {vdd*(1-floor(code/8)+2*floor(code/16))}
VB4 B4 VSS {vdd*(1-floor(code/16)+2*floor(code/32))}
VB5 B5 VSS {vdd*(1-floor(code/32)+2*floor(code/64))}
VB6 B6 VSS {vdd*(1-floor(code/64)+2*floor(code/128))}
XD0 B0 T0 VDD VSS inverter
XD1 B1 T1 VDD VSS inverter
XD2 B2 T2 VDD VSS inverter
XD3 B3 T3 VDD VSS inverter
XD4 B4 T4 VDD VSS inverter
XD5 B5 T5 VDD VSS inverter
XD6 B6 T6 VDD VSS inverter
.ends codebus
