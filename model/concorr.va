`include "constants.vams"
`include "disciplines.vams"


module concorr_model(VDD, VSS, VMID, VWE, EN, HOLD, GAIN0, GAIN1, GAIN2, GAIN3, GAIN4,
                     OFFS0, OFFS1, OFFS2, OFFS3, OFFS4, WE, VOUT);
    inout VDD, VSS, VMID, VWE, EN, HOLD, GAIN0, GAIN1, GAIN2, GAIN3, GAIN4;
    inout OFFS0, OFFS1, OFFS2, OFFS3, OFFS4, WE, VOUT;
    electrical VDD, VSS, VMID, VWE, EN, HOLD, GAIN0, GAIN1, GAIN2, GAIN3, GAIN4;
    electrical OFFS0, OFFS1, OFFS2, OFFS3, OFFS4, WE, VOUT;
    electrical settled;

    // gain ladder: Rk = ladder_unit x (ladder_base + ladder_step x k)
    parameter real ladder_unit = 8.5e3 from (0:inf);
    parameter real ladder_base = 0.84 from (0:inf);
    parameter real ladder_step = 0.013 from [0:inf);

    // TIA feedback pole, the multiplier's loads between the choppers and the reference period:
    // eta = 1 - 4 (tau_f + tau_l) / T
    parameter real tau_f = 119e-9 from [0:inf);
    parameter real tau_l = 0.0;
    parameter real period = 10e-6 from (0:inf);

    // multiplier: Gm = 2 / reff, the degenerated pair's odd transfer falling by compression x TAP^2
    parameter real reff = 102e3 from (0:inf);
    parameter real compression = 0.0;

    // integrator: R3, VOUT at zero signal as a share of VMID, Vp = 5/9 VMID, the wake-up tau
    parameter real r3 = 500e3 from (0:inf);
    parameter real intercept_ratio = 0.11111111 from (0:1);
    parameter real reference_ratio = 0.55555556 from (0:1);
    parameter real offset = 0.0;
    parameter real tau = 60e-6 from (0:inf);
    parameter real tau_hold = 1e-6 from (0:inf);

    // offset DAC: current into P per code step, zero at dac_zero_code
    parameter real dac_step = 8e-9;
    parameter real dac_zero_code = 16;

    // output range of the op-amp
    parameter real vout_floor = 0.05 from [0:inf);
    parameter real vout_headroom = 0.2 from [0:inf);
    parameter real clip_width = 0.01 from (0:inf);

    // pins
    parameter real r_we = 10 from (0:inf);
    parameter real r_float = 1e12 from (0:inf);
    parameter real logic_width = 0.02 from (0:inf);
    parameter real c_settled = 1e-9 from (0:inf);

    real vdd, half, enable, hold, gain_code, offset_code;
    real rk, eta, sensor, tap, drawn, linear, high, low, bounded, reference, target, rate;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog function real smooth_min;
        input a, b, width;
        real a, b, width;
        smooth_min = 0.5 * (a + b - sqrt((a - b) * (a - b) + width * width));
    endfunction

    analog begin
        // logic inputs, 1 above VDD/2
        vdd = V(VDD, VSS);
        half = 0.5 * vdd;
        enable = level(V(EN, VSS), half, logic_width);
        hold = level(V(HOLD, VSS), half, logic_width);
        gain_code = level(V(GAIN0, VSS), half, logic_width) + 2 * level(V(GAIN1, VSS), half, logic_width)
                  + 4 * level(V(GAIN2, VSS), half, logic_width) + 8 * level(V(GAIN3, VSS), half, logic_width)
                  + 16 * level(V(GAIN4, VSS), half, logic_width);
        offset_code = level(V(OFFS0, VSS), half, logic_width) + 2 * level(V(OFFS1, VSS), half, logic_width)
                    + 4 * level(V(OFFS2, VSS), half, logic_width) + 8 * level(V(OFFS3, VSS), half, logic_width)
                    + 16 * level(V(OFFS4, VSS), half, logic_width);

        // working electrode held at VWE from the supply; the sensor current leaves WE into the electrode
        I(VDD, WE) <+ enable * V(VWE, WE) / r_we;
        I(WE, VSS) <+ V(WE, VSS) / r_float;
        sensor = enable * V(VWE, WE) / r_we;

        // transimpedance, correlator and integrator
        rk = ladder_unit * (ladder_base + ladder_step * gain_code);
        eta = 1 - 4 * (tau_f + tau_l) / period;
        tap = sensor * rk;
        drawn = eta * tap * (1 - compression * tap * tap) / reff;
        linear = intercept_ratio * V(VMID, VSS) + offset + r3 * drawn
               - r3 * dac_step * (offset_code - dac_zero_code);

        // output range
        high = vdd - vout_headroom;
        low = vout_floor;
        bounded = smooth_min(-smooth_min(-linear, -low, clip_width), high, clip_width);

        // hold parks VOUT at Vp; power-down lets it fall to VSS
        reference = reference_ratio * V(VMID, VSS);
        target = enable * (hold * reference + (1 - hold) * bounded);
        rate = enable * (hold / tau_hold + (1 - hold) / tau) + (1 - enable) / tau;
        I(settled, VSS) <+ c_settled * ddt(V(settled, VSS));
        I(settled, VSS) <+ c_settled * rate * (V(settled, VSS) - target);
        V(VOUT, VSS) <+ V(settled, VSS);
    end
endmodule
