* Timing capacitor and discharge switch
.subckt ramp VDD VSS RAMP DIS

* timing capacitor
* 25.8 x 25.8 um for 1.0 pF at 1.5 fF/um2. With the FG array C_eff is about
* 2.1 pF, which puts 20 MHz near code 73 with the present crossing-to-release delay.
XC1 RAMP VSS cap_cmim w=25.8u l=25.8u
* estimated wire load of RAMP
XCW RAMP VSS cparasitic c=20f

* buffer DIS
* small, to keep the load on the sequencer under 10 fF
XN1 disb DIS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP1 disb DIS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* drives 42 um of switch gate in about 120 ps at slow_cold
XN2 gate disb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XP2 gate disb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* delay the lift by one stage
* mid must only rise once the switch is off, or it charges RAMP
XN3 lift gate VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP3 lift gate VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* discharge switch
* Two minimum-length NMOS are placed in series, and their midpoint is lifted
* to about VDD - VT while the switch is off. XS1 then sees a negative VGS for
* any RAMP above a few tens of mV, and its leakage at 125 C drops from about
* 70 nA to under 0.1 nA. A midpoint held at VSS would leave XS1 at VGS = 0,
* and a longer channel leaks more in sg13_lv. Near 0 V the lifted midpoint
* pushes up to 0.1 uA into RAMP at 125 C, but this falls tenfold for every
* 90 mV that the ramp rises and adds about 0.2 fC to a ramp.
* 14 um for about 55 ohm at slow_cold, which settles 2.2 pF in 1.7 ns
XS1 RAMP gate mid VSS sg13_lv_nmos w=14u l=0.13u ng=4
* twice as wide, because its leakage only loads the lift follower
XS2 mid gate VSS VSS sg13_lv_nmos w=28u l=0.13u ng=8
* weak follower, it only supplies the leakage of XS2
XS3 VDD lift mid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* cancel charge injection
* XD1 is half of XS1 with source and drain on RAMP, and it turns on as XS1
* turns off. It takes back the channel and overlap charge that XS1 leaves on
* RAMP, which would otherwise start the ramp about 10 mV below the held level.
XD1 RAMP lift RAMP VSS sg13_lv_nmos w=7u l=0.13u ng=2

.ends ramp
