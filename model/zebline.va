// Zebline ramp generator model

`include "disciplines.vams"

module zebline(vdd, vss, iref, rst, b0, b1, b2, b3, rng, out, vint);
    inout vdd, vss, iref, rst, b0, b1, b2, b3, rng, out, vint;
    electrical vdd, vss, iref, rst, b0, b1, b2, b3, rng, out, vint;

    // The unit current is a parameter taken from block runs, so iref sinks no current and
    // only keeps its pin.
    parameter real iunit_a = 390e-9 from (0:inf);
    parameter real iunit_b = 97.5e-9 from (0:inf);
    parameter real c_int = 50e-12 from (0:inf);
    parameter real c_code = 0 from (-inf:inf);
    parameter real c_volt = 0 from (-inf:inf);
    parameter real c_volt_code = 0 from (-inf:inf);
    parameter real v_ref = 0.25 from [0:inf);
    parameter real gain = 1 from (0:inf);
    parameter real offset = 0;
    parameter real r_reset = 500 from (0:inf);
    parameter real r_out = 10 from (0:inf);
    parameter real v_smooth = 0.05 from (0:inf);

    real threshold, reset, range_b, code, unit, capacitance, depth, falloff;

    analog begin
        // read the level inputs against half the supply
        threshold = 0.5 * V(vdd, vss);
        reset = 0.5 * (1 + tanh((V(rst, vss) - threshold) / v_smooth));
        range_b = 0.5 * (1 + tanh((V(rng, vss) - threshold) / v_smooth));
        code = 0.5 * (1 + tanh((V(b0, vss) - threshold) / v_smooth))
             + 1.0 * (1 + tanh((V(b1, vss) - threshold) / v_smooth))
             + 2.0 * (1 + tanh((V(b2, vss) - threshold) / v_smooth))
             + 4.0 * (1 + tanh((V(b3, vss) - threshold) / v_smooth));

        // integrate k + 1 units on the capacitance of the code
        unit = iunit_a + range_b * (iunit_b - iunit_a);
        capacitance = c_int + c_code * (code - 7);
        I(vint, vss) <+ ddt(capacitance * V(vint, vss));
        I(vint, vss) <+ (1 - reset) * (code + 1) * unit;

        // The switch channels and junctions on vint lose capacitance as vint falls below vdd,
        // at a rate that depends on the code. This charge between vdd and vint adds
        // falloff * (V(vdd, vint) - v_ref) to the capacitance above.
        depth = V(vdd, vint) - v_ref;
        falloff = c_volt + c_volt_code * (code - 7);
        I(vdd, vint) <+ ddt(0.5 * falloff * depth * depth);

        // reset switch to the supply
        I(vdd, vint) <+ reset * V(vdd, vint) / r_reset;

        // follower line into the load
        I(out, vss) <+ (V(out, vss) - gain * V(vint, vss) - offset) / r_out;
    end
endmodule
