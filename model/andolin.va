// Andolin behavioural model

`include "constants.vams"
`include "disciplines.vams"

module andolin(VDD, VSS, VREF, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, TRIM6, CLK);
    inout VDD, VSS, VREF, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, TRIM6, CLK;
    electrical VDD, VSS, VREF, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, TRIM6, CLK;
    electrical phase;

    // Floating-gate array
    parameter real c_r = 1.47256e-12 from (0:inf);
    parameter real c_th = 2.07928e-12 from (0:inf);
    parameter real c_u = 6.32e-15 from (0:inf);

    // Each trim bit's coupling in units of c_u
    parameter real w0 = 1.0 from [0:inf);
    parameter real w1 = 2.0 from [0:inf);
    parameter real w2 = 4.0 from [0:inf);
    parameter real w3 = 8.0 from [0:inf);
    parameter real w4 = 16.0 from [0:inf);
    parameter real w5 = 32.0 from [0:inf);
    parameter real w6 = 64.0 from [0:inf);

    // Ramp capacitance and the threshold's offset at the ramp
    parameter real c_eff = 2.042e-12 from (0:inf);
    parameter real v_os = 0.0;

    // Reference resistor about 1.2 V and 27 C
    parameter real r = 9965.46 from (0:inf);
    parameter real tc1 = -109.6e-6;
    parameter real tc2 = 0.576e-6;
    parameter real r_vdd = 0.0;

    // Crossing-to-release delay about 1.2 V and 27 C, and its rise with the code
    parameter real t_d = 2.4167e-9 from [0:inf);
    parameter real t_d_vdd = 0.0;
    parameter real t_d_temp = 2.6e-12;
    parameter real t_d_vdd2 = 0.0;
    parameter real t_d_temp2 = 0.0;
    parameter real t_d_vdd_temp = 0.0;
    parameter real t_d_code = 0.0;

    // Pins
    parameter real logic_width = 20e-3 from (0:inf);
    parameter real sharpness = 40.0 from (0:inf);
    parameter real r_out = 1e3 from (0:inf);

    // Phase node
    // The hold leak is the phase node's only DC path, so the operating point must
    // be taken with EN low. Over a few microseconds it moves a held phase by
    // about a millionth of its value.
    parameter real phase_scale = 1e-9 from (0:inf);
    parameter real hold_time = 1.0 from (0:inf);

    real supply, dvdd, dtemp, enable, reference, resistance, current, delay;
    real bit0, bit1, bit2, bit3, bit4, bit5, bit6, code, weight;
    real half_period, frequency, level;

    analog begin
        supply = V(VDD, VSS);
        dvdd = supply - 1.2;
        dtemp = $temperature - `P_CELSIUS0 - 27.0;

        // Read the trim code and EN
        bit0 = 0.5 * (1.0 + tanh((V(TRIM0, VSS) - 0.5 * supply) / logic_width));
        bit1 = 0.5 * (1.0 + tanh((V(TRIM1, VSS) - 0.5 * supply) / logic_width));
        bit2 = 0.5 * (1.0 + tanh((V(TRIM2, VSS) - 0.5 * supply) / logic_width));
        bit3 = 0.5 * (1.0 + tanh((V(TRIM3, VSS) - 0.5 * supply) / logic_width));
        bit4 = 0.5 * (1.0 + tanh((V(TRIM4, VSS) - 0.5 * supply) / logic_width));
        bit5 = 0.5 * (1.0 + tanh((V(TRIM5, VSS) - 0.5 * supply) / logic_width));
        bit6 = 0.5 * (1.0 + tanh((V(TRIM6, VSS) - 0.5 * supply) / logic_width));
        code = bit0 + 2.0 * bit1 + 4.0 * bit2 + 8.0 * bit3 + 16.0 * bit4 + 32.0 * bit5 + 64.0 * bit6;
        weight = w0 * bit0 + w1 * bit1 + w2 * bit2 + w3 * bit3 + w4 * bit4 + w5 * bit5 + w6 * bit6;
        enable = 0.5 * (1.0 + tanh((V(EN, VSS) - 0.5 * supply) / logic_width));

        // Ramp current and delay
        // VREF is floored so that the law stays defined while the reference is
        // still at zero. It cancels once above the floor.
        reference = max(V(VREF, VSS), 1e-3);
        resistance = r * (1.0 + tc1 * dtemp + tc2 * dtemp * dtemp + r_vdd * dvdd);
        current = reference / resistance;
        delay = t_d + t_d_vdd * dvdd + t_d_temp * dtemp + t_d_vdd2 * dvdd * dvdd
            + t_d_temp2 * dtemp * dtemp + t_d_vdd_temp * dvdd * dtemp + t_d_code * code;

        // Half period of the threshold law
        half_period = c_eff * (reference * (c_th - weight * c_u) / c_r + v_os) / current + delay;
        frequency = 0.5 / half_period;

        // Integrate the phase in cycles
        I(phase) <+ phase_scale * (ddt(V(phase)) - enable * frequency
            + (1.0 - enable) * V(phase) / hold_time);

        // Drive CLK from the phase
        // CLK is low at phase zero, so the first rising edge comes a quarter
        // period after EN rises.
        level = 0.5 * supply * (1.0 - tanh(sharpness * cos(2.0 * `M_PI * V(phase))));
        I(CLK, VSS) <+ (V(CLK, VSS) - level) / r_out;
    end
endmodule
