* Andolin top cell
.subckt andolin VDD VSS VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 CLK

* bias
XBIAS VDD VSS VREF EN RAMPA RAMPB VB NBIAS READY vtoi

* half A
XRAMPA VDD VSS RAMPA DISA ramp
XCOMPA VDD VSS RAMPA THA TA0 TA1 TA2 TA3 TA4 TA5 TA6 VB NBIAS REFA REFBA ARMA TRIPA fgcomp
XDRVA VDD VSS VREF NBIAS PHA RUN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ NTRIM0 NTRIM1 NTRIM2 NTRIM3 NTRIM4 NTRIM5 NTRIM6
+ REFA REFBA THA TA0 TA1 TA2 TA3 TA4 TA5 TA6 DISA ARMA trimdrv

* half B
XRAMPB VDD VSS RAMPB DISB ramp
XCOMPB VDD VSS RAMPB THB TB0 TB1 TB2 TB3 TB4 TB5 TB6 VB NBIAS REFB REFBB ARMB TRIPB fgcomp
XDRVB VDD VSS VREF NBIAS PHB RUN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ NTRIM0 NTRIM1 NTRIM2 NTRIM3 NTRIM4 NTRIM5 NTRIM6
+ REFB REFBB THB TB0 TB1 TB2 TB3 TB4 TB5 TB6 DISB ARMB trimdrv

* trim code complements, shared by both halves
XTRIM VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ NTRIM0 NTRIM1 NTRIM2 NTRIM3 NTRIM4 NTRIM5 NTRIM6 trimbuf

* phase latch and clock buffer
* Each half's ARM also tells the latch that the half is prepared.
XLATCH VDD VSS EN READY TRIPA TRIPB ARMA ARMB PHA PHB CLK RUN latch

* wire loads between the blocks, estimated
* VREF and the bias lines run across the macro, about 300 um each
XWREF VREF VSS cparasitic c=60f
XWVB VB VSS cparasitic c=40f
XWNBIAS NBIAS VSS cparasitic c=40f
XWRAMPA RAMPA VSS cparasitic c=20f
XWRAMPB RAMPB VSS cparasitic c=20f
XWTHA THA VSS cparasitic c=10f
XWTHB THB VSS cparasitic c=10f
XWTA0 TA0 VSS cparasitic c=10f
XWTA1 TA1 VSS cparasitic c=10f
XWTA2 TA2 VSS cparasitic c=10f
XWTA3 TA3 VSS cparasitic c=10f
XWTA4 TA4 VSS cparasitic c=10f
XWTA5 TA5 VSS cparasitic c=10f
XWTA6 TA6 VSS cparasitic c=10f
XWTB0 TB0 VSS cparasitic c=10f
XWTB1 TB1 VSS cparasitic c=10f
XWTB2 TB2 VSS cparasitic c=10f
XWTB3 TB3 VSS cparasitic c=10f
XWTB4 TB4 VSS cparasitic c=10f
XWTB5 TB5 VSS cparasitic c=10f
XWTB6 TB6 VSS cparasitic c=10f
XWCLK CLK VSS cparasitic c=10f
.ends andolin
