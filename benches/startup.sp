Andolin start-up from enable
.include cells/andolin.spice
.include benches/fixture.spice
.param code=64

* supply, reference through 1 kOhm, enable and code through drivers
VDD vdd 0 {vdd}
VREFIN vrefin 0 {vref}
RREF vrefin vref 1k
* EN rises at 20 ns, and again at 850 ns after one period low
VENIN enin 0 pwl(0 0 20n 0 20.1n {vdd} 800n {vdd} 800.1n 0 850n 0 850.1n {vdd})
XEN enin en vdd 0 driver
XCODE trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 codebus

XDUT vdd 0 vref en trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk andolin
CLOAD clk 0 50f

* Loosen the tolerance to reltol=1e-3, whose error against a run at 1e-4 is far
* inside every row of the bench
.option reltol=1e-3

* Run 1.6 us past the second rise of EN, so a late edge is still measured. Cap
* the step below the comparator's 0.2 ns output edge, which ngspice cannot step
* across at 1.32 V and 125 C.
.control
save v(clk) v(en)
tran 0.2n 2.45u 0 0.1n
wrdata clk.txt v(clk)
wrdata en.txt v(en)
.endc
