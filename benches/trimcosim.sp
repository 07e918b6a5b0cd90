Trim search in Icarus through d_cosim around a stand-in oscillator

.param vdd=1.2
.param law_step=0.177305e-9 law_n=355
.param tester=10e-9

* Tester clock, reset and start
VCLOCK clock 0 PULSE(0 {vdd} 5n 0.2n 0.2n {tester/2 - 0.2n} {tester})
VRESET reset 0 PWL(0 {vdd} 97n {vdd} 97.2n 0)
VSTART start 0 PWL(0 0 147n 0 147.2n {vdd} 167n {vdd} 167.2n 0)

* Trim search, with its bridges
* The input bridge has one threshold, because a level between two thresholds is
* unknown, and Icarus takes both 0 to X and X to 1 as rising edges, so CLK and the
* tester clock would count twice. The bridges' delays are cut from 1 ns to 10 ps.
ABRIDGEIN [clock reset start clk] [clock_d reset_d start_d clk_d] into_logic
.model into_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
ASEARCH [clock_d reset_d start_d clk_d] [done_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] trim_search
.model trim_search d_cosim simulation="ivlng" sim_args=["trimcosim.vvp"]
ABRIDGEOUT [done_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] [done t6 t5 t4 t3 t2 t1 t0] out_of_logic
.model out_of_logic dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* Stand-in oscillator on the period law T = law_step * (law_n - code)
* The frequency is integrated into a phase in cycles, the continuous phase form that
* the Verilog-A model will take, so CLK follows TRIM within one time step.
BCODE code 0 V = (v(t0) + 2 * v(t1) + 4 * v(t2) + 8 * v(t3) + 16 * v(t4) + 32 * v(t5) + 64 * v(t6)) / {vdd}
BPHASE 0 phase I = 1 / ({law_step} * ({law_n} - v(code)))
CPHASE phase 0 1
BCLK clkraw 0 V = {vdd / 2} * (1 + tanh(8 * sin(2 * pi * v(phase))))
RCLK clkraw clk 1k
CCLK clk 0 50f

.control
tran 0.1n 11u 0 0.1n uic
meas tran done_time when v(done)=0.6 rise=1
meas tran final_code find v(code) at=10.9u
meas tran late_period trig v(clk) val=0.6 td=10.2u rise=1 targ v(clk) val=0.6 td=10.2u rise=6
.endc
.end
