Andolin at mid-scale code
.include cells/andolin.spice
.include benches/fixture.spice
.param code=64

* supply, reference through 1 kOhm, enable and code through drivers
VDD vdd 0 {vdd}
VREFIN vrefin 0 {vref}
RREF vrefin vref 1k
VENIN enin 0 pulse(0 {vdd} 20n 100p 100p 1 2)
XEN enin en vdd 0 driver
XCODE trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 codebus

XDUT vdd 0 vref en trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk andolin
CLOAD clk 0 50f

* Loosen the tolerance to reltol=1e-3, whose error against a run at 1e-4 is far
* inside every row of the bench
.option reltol=1e-3

* Cap the step below the comparator's 0.2 ns output edge, which ngspice
* cannot step across at 1.32 V and 125 C
.control
save v(clk)
tran 0.2n 1.4u 0 0.1n
wrdata clk.txt v(clk)
.endc
