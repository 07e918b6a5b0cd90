Andolin code range, every code in one run
.include cells/andolin.spice
.include benches/fixture.spice

* supply, reference through 1 kOhm and enable through a driver
VDD vdd 0 {vdd}
VREFIN vrefin 0 {vref}
RREF vrefin vref 1k
VENIN enin 0 pulse(0 {vdd} 20n 100p 100p 1 2)
XEN enin en vdd 0 driver

* Step the code from 0 to 127, one code every 170 ns from 700 ns
* Each window holds at least two periods at code 0 of the slowest corner, and the
* code changes within a half-period, which moves that half only.
VB0 b0 0 pulse(0 {vdd} 870n 100p 100p 169.9n 340n)
VB1 b1 0 pulse(0 {vdd} 1040n 100p 100p 339.9n 680n)
VB2 b2 0 pulse(0 {vdd} 1380n 100p 100p 679.9n 1360n)
VB3 b3 0 pulse(0 {vdd} 2060n 100p 100p 1359.9n 2720n)
VB4 b4 0 pulse(0 {vdd} 3420n 100p 100p 2719.9n 5440n)
VB5 b5 0 pulse(0 {vdd} 6140n 100p 100p 5439.9n 10880n)
VB6 b6 0 pulse(0 {vdd} 11580n 100p 100p 10879.9n 21760n)
XD0 b0 trim0 vdd 0 driver
XD1 b1 trim1 vdd 0 driver
XD2 b2 trim2 vdd 0 driver
XD3 b3 trim3 vdd 0 driver
XD4 b4 trim4 vdd 0 driver
XD5 b5 trim5 vdd 0 driver
XD6 b6 trim6 vdd 0 driver

XDUT vdd 0 vref en trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk andolin
CLOAD clk 0 50f

.control
save v(clk)
tran 0.2n 22.47u
wrdata clk.txt v(clk)
.endc
