// Zebline ramp generator model

`include "disciplines.vams"

module zebline(vdd, vss, iref, rst, b0, b1, b2, b3, rng, out, vint, t0, t1, t2, t3, t4, t5, t6, t7,
               noise);
    inout vdd, vss, iref, rst, b0, b1, b2, b3, rng, out, vint, t0, t1, t2, t3, t4, t5, t6, t7, noise;
    electrical vdd, vss, iref, rst, b0, b1, b2, b3, rng, out, vint, t0, t1, t2, t3, t4, t5, t6, t7,
               noise;
    electrical gate, sink, opening, slow1, slow2, slow3, slow4;

    // The defaults are nominal design values. The measured values of each corner are in the
    // generated cards of model/cards, and a run without a card is not a model of the macro.

    // group currents drawn from vint at v_center, range A and range B
    parameter real i_u_a = 390e-9 from (0:inf);
    parameter real i_b0_a = 390e-9 from (0:inf);
    parameter real i_b1_a = 780e-9 from (0:inf);
    parameter real i_b2_a = 1.56e-6 from (0:inf);
    parameter real i_b3_a = 3.12e-6 from (0:inf);
    parameter real i_u_b = 97.5e-9 from (0:inf);
    parameter real i_b0_b = 97.5e-9 from (0:inf);
    parameter real i_b1_b = 195e-9 from (0:inf);
    parameter real i_b2_b = 390e-9 from (0:inf);
    parameter real i_b3_b = 780e-9 from (0:inf);
    parameter real lambda_a = 0;
    parameter real lambda_b = 0;
    parameter real i_leak = 0;
    parameter real g_leak = 0;

    // bench current on iref
    parameter real i_bench = 1.56e-6 from (0:inf);
    parameter real v_gate_a = 0.8;
    parameter real v_gate_b = 0.65;
    parameter real v_slope = 0.1 from (0:inf);
    parameter real bench_exponent = 1 from (0:inf);

    // trim of the reference current, relative to the nominal code, at codes 0 and 255
    parameter integer trim_nominal = 119 from [1:254];
    parameter real trim_low = 0.70 from (0:1);
    parameter real trim_high = 1.45 from (1:inf);
    parameter real k_reference = 0;

    // slow bias lines
    parameter real tau_gate_a = 2e-6 from (0:inf);
    parameter real tau_gate_b = 2e-6 from (0:inf);
    parameter real tau_sink = 3e-6 from (0:inf);

    // capacitance on vint
    parameter real v_center = 1.55;
    parameter real c_int = 50e-12 from (0:inf);
    parameter real c_code = 0;
    parameter real c_volt = 0;
    parameter real c_volt2 = 0;
    parameter real c_volt3 = 0;
    parameter real c_volt_code = 0;
    parameter real c_volt2_code = 0;
    parameter real c_volt3_code = 0;
    parameter real c_slow1_a = 0;
    parameter real c_slow2_a = 0;
    parameter real c_slow3_a = 0;
    parameter real c_slow4_a = 0;
    parameter real c_slow1_b = 0;
    parameter real c_slow2_b = 0;
    parameter real c_slow3_b = 0;
    parameter real c_slow4_b = 0;
    parameter real k_slow1_a0 = 0;
    parameter real k_slow2_a0 = 0;
    parameter real k_slow3_a0 = 0;
    parameter real k_slow4_a0 = 0;
    parameter real k_slow1_a15 = 0;
    parameter real k_slow2_a15 = 0;
    parameter real k_slow3_a15 = 0;
    parameter real k_slow4_a15 = 0;
    parameter real k_slow1_b0 = 0;
    parameter real k_slow2_b0 = 0;
    parameter real k_slow3_b0 = 0;
    parameter real k_slow4_b0 = 0;
    parameter real k_slow1_b15 = 0;
    parameter real k_slow2_b15 = 0;
    parameter real k_slow3_b15 = 0;
    parameter real k_slow4_b15 = 0;
    parameter real tau_slow1 = 0.2e-6 from (0:inf);
    parameter real tau_slow2 = 0.6e-6 from (0:inf);
    parameter real tau_slow3 = 2e-6 from (0:inf);
    parameter real tau_slow4 = 6e-6 from (0:inf);
    parameter real c_supply = 0 from [0:inf);
    parameter real q_inject_0 = 0;
    parameter real q_inject_15 = 0;
    parameter real tau_inject = 10e-9 from (0:inf);
    parameter real r_reset = 500 from (0:inf);
    parameter real reset_knee = 1 from (0:inf);

    // follower and sink
    parameter real gain = 1 from (0:inf);
    parameter real offset = 0;
    parameter real follower_square = 0;
    parameter real follower_cube = 0;
    parameter real r_out = 250 from (0:inf);
    parameter real r_out_slope = 0;
    parameter real follower_q = 200e-6 from (0:inf);
    parameter real follower_on = 0.1;
    parameter real follower_knee = 0.08 from (0:inf);
    parameter real follower_scale = 1 from (0:inf);
    parameter real c_gs = 0 from [0:inf);
    parameter real c_out = 0 from [0:inf);
    parameter real v_supply = 1.8 from (0:inf);
    parameter real k_supply = 0;
    parameter real i_supply = 0 from [0:inf);
    parameter real bench_measured = 1 from (0:inf);

    // noise densities at codes 0, 7 and 15 of both ranges, current into vint and voltage at out
    parameter real noise_current_a0 = 0 from [0:inf);
    parameter real noise_current_a7 = 0 from [0:inf);
    parameter real noise_current_a15 = 0 from [0:inf);
    parameter real noise_current_b0 = 0 from [0:inf);
    parameter real noise_current_b7 = 0 from [0:inf);
    parameter real noise_current_b15 = 0 from [0:inf);
    parameter real noise_voltage_a0 = 0 from [0:inf);
    parameter real noise_voltage_a7 = 0 from [0:inf);
    parameter real noise_voltage_a15 = 0 from [0:inf);
    parameter real noise_voltage_b0 = 0 from [0:inf);
    parameter real noise_voltage_b7 = 0 from [0:inf);
    parameter real noise_voltage_b15 = 0 from [0:inf);
    parameter real noise_step = 10e-9 from (0:inf);

    parameter real v_smooth = 0.25 from (0:inf);

    // A level input turns from 0 to 1 over v_smooth on either side of half the supply, along a
    // quintic with flat ends, so it is exactly 0 or 1 outside that band and smooth inside it.
    analog function real logic_level;
        input value, center, width;
        real value, center, width, x;
        begin
            x = (value - center) / (2 * width) + 0.5;
            if (x <= 0)
                logic_level = 0;
            else if (x >= 1)
                logic_level = 1;
            else
                logic_level = x * x * x * (10 + x * (6 * x - 15));
        end
    endfunction

    // A value measured at codes 0 and 15 of both ranges, taken between the codes by the share of
    // the way from code 0 to code 15 and between the ranges by the range input.
    analog function real blend;
        input a0, a15, b0, b15, share, range;
        real a0, a15, b0, b15, share, range, value_a;
        begin
            value_a = a0 + share * (a15 - a0);
            blend = value_a + range * (b0 + share * (b15 - b0) - value_a);
        end
    endfunction

    // A power measured at 1, 8 and 16 units, taken between them along the parabola through the
    // three, and never below zero.
    analog function real anchored;
        input p1, p8, p16, count;
        real p1, p8, p16, count;
        begin
            anchored = p1 * (count - 8) * (count - 16) / 105 - p8 * (count - 1) * (count - 16) / 56
                     + p16 * (count - 1) * (count - 8) / 120;
            if (anchored < 0)
                anchored = 0;
        end
    endfunction

    // a smooth max(x, 0): knee ln 2 at zero, exponentially small below it, x well above it
    analog function real soft;
        input x, knee;
        real x, knee;
        begin
            if (x > 0)
                soft = x + knee * ln(1 + exp(-x / knee));
            else
                soft = knee * ln(1 + exp(x / knee));
        end
    endfunction

    real threshold, reset, range_b, bit0, bit1, bit2, bit3, unit_count;
    real ratio, bench, target, tau, scale, selected_a, selected_b, all_a, all_b;
    real selected, all, lambda, level, depth, slope, square, cube, c_fixed, scale_slow;
    real c_slow1, c_slow2, c_slow3, c_slow4;
    real drive, resistance, code_share, drag, line, bias;
    real overdrive, rest, conductance, opened, power_current, power_voltage;
    real current_a, current_b, voltage_a, voltage_b, trim_code, trim;

    analog begin
        // read the level inputs against half the supply
        threshold = 0.5 * V(vdd, vss);
        reset = logic_level(V(rst, vss), threshold, v_smooth);
        range_b = logic_level(V(rng, vss), threshold, v_smooth);
        bit0 = logic_level(V(b0, vss), threshold, v_smooth);
        bit1 = logic_level(V(b1, vss), threshold, v_smooth);
        bit2 = logic_level(V(b2, vss), threshold, v_smooth);
        bit3 = logic_level(V(b3, vss), threshold, v_smooth);
        unit_count = 1 + bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3;

        // The trim scales the current into the reference along straight lines through the
        // nominal code and the measured ends. It leaves the sink's bias alone.
        trim_code = logic_level(V(t0, vss), threshold, v_smooth)
                  + 2 * logic_level(V(t1, vss), threshold, v_smooth)
                  + 4 * logic_level(V(t2, vss), threshold, v_smooth)
                  + 8 * logic_level(V(t3, vss), threshold, v_smooth)
                  + 16 * logic_level(V(t4, vss), threshold, v_smooth)
                  + 32 * logic_level(V(t5, vss), threshold, v_smooth)
                  + 64 * logic_level(V(t6, vss), threshold, v_smooth)
                  + 128 * logic_level(V(t7, vss), threshold, v_smooth);
        if (trim_code < trim_nominal)
            trim = 1 - (1 - trim_low) * (trim_nominal - trim_code) / trim_nominal;
        else
            trim = 1 + (trim_high - 1) * (trim_code - trim_nominal) / (255 - trim_nominal);

        // bench current through the reference, read as a fraction of its nominal value
        I(iref, vss) <+ i_bench * limexp((V(iref, vss) - v_gate_a - range_b * (v_gate_b - v_gate_a))
                                         / v_slope);
        bench = limexp(bench_exponent * (V(iref, vss) - v_gate_a - range_b * (v_gate_b - v_gate_a))
                       / v_slope);

        // The gate line holds the unit current as a fraction of range A's. It follows a range
        // change or the bench current through one lag, so a new range takes effect over
        // microseconds. The lags hold for rows after the full power-up and range holds only,
        // because the transistors' bias lines slew at first: after a hold of 5 us the
        // transistors' first row is a few percent steep and this model's is not.
        all_a = i_u_a + i_b0_a + i_b1_a + i_b2_a + i_b3_a;
        all_b = i_u_b + i_b0_b + i_b1_b + i_b2_b + i_b3_b;
        ratio = all_b / all_a;
        target = bench * trim * (1 - range_b * (1 - ratio));
        tau = tau_gate_a + range_b * (tau_gate_b - tau_gate_a);

        // The internal nodes hold each line's departure from 1 in hundredths, and their branches
        // run to ground, not to vss. A branch to vss puts the node's unit conductance in the row
        // of the vss source, whose current then fails its tolerance on every voltage error of the
        // node, so a fine time step stops at the reset edge. The lag's charge keeps a fixed
        // coefficient and its conductance carries the range's time constant, because OpenVAF
        // turns a variable times ddt() into an extra implicit equation.
        I(gate) <+ (V(gate, vss) - 100 * (target - 1)) * tau_gate_a / tau
                        + tau_gate_a * ddt(V(gate, vss));
        line = 1 + 0.01 * V(gate, vss);
        scale = (line - ratio) / (1 - ratio);

        // The sink's bias comes from the bench current before the trim, so neither the trim nor
        // the range reaches it.
        I(sink) <+ V(sink, vss) - 100 * (bench - 1) + tau_sink * ddt(V(sink, vss));
        bias = 1 + 0.01 * V(sink, vss);

        // sum the selected groups, each interpolated between its two range currents
        selected_a = i_u_a + bit0 * i_b0_a + bit1 * i_b1_a + bit2 * i_b2_a + bit3 * i_b3_a;
        selected_b = i_u_b + bit0 * i_b0_b + bit1 * i_b1_b + bit2 * i_b2_b + bit3 * i_b3_b;
        // The trim's pfet output gives the array current a supply gain. Taken through the gate
        // line's lag it left the model's response to a supply step 16 % over the transistors'
        // at ff_1v98_85c, so it acts at once.
        selected = (selected_b + (selected_a - selected_b) * scale)
                 * (1 + k_reference * (V(vdd, vss) - v_supply));
        all = all_b + (all_a - all_b) * scale;
        lambda = lambda_a + range_b * (lambda_b - lambda_a);
        level = V(vint, vss) - v_center;
        I(vint, vss) <+ (1 - reset) * selected * (1 + lambda * level);
        I(vint, vss) <+ i_leak + g_leak * level;

        // unselected groups and every group in reset draw their current from the supply
        I(vdd, vss) <+ all - (1 - reset) * selected;

        // The capacitance c_int + c_code (k - 7) + c_volt x + c_volt2 x^2 + c_volt3 x^3, with
        // x = v_center - V(vint) and each term changing by its _code parameter a code step from
        // code 7, is split into a fixed part, four slow series branches and the follower's
        // bootstrapped gate. The part c_supply that lies to the supply moves vint with vdd, but
        // draws no current from vdd, because the trapezoidal rule rings in the supply's branch
        // current on the fast edge of vint at a reset and stalls the time step.
        depth = v_center - V(vint, vss);
        slope = c_volt + c_volt_code * (unit_count - 8);
        square = c_volt2 + c_volt2_code * (unit_count - 8);
        cube = c_volt3 + c_volt3_code * (unit_count - 8);
        scale_slow = unit_count * unit_count / 256;
        c_slow1 = (c_slow1_a + range_b * (c_slow1_b - c_slow1_a)) * scale_slow;
        c_slow2 = (c_slow2_a + range_b * (c_slow2_b - c_slow2_a)) * scale_slow;
        c_slow3 = (c_slow3_a + range_b * (c_slow3_b - c_slow3_a)) * scale_slow;
        c_slow4 = (c_slow4_a + range_b * (c_slow4_b - c_slow4_a)) * scale_slow;
        c_fixed = c_int + c_code * (unit_count - 8) - c_slow1 - c_slow2 - c_slow3 - c_slow4
                - c_gs * (1 - gain);
        I(vint, vss) <+ ddt(c_fixed * V(vint, vss) - slope * depth * depth / 2
                            - square * depth * depth * depth / 3
                            - cube * depth * depth * depth * depth / 4);
        I(vint, vss) <+ -c_supply * ddt(V(vdd, vss));

        // Each slow branch is a capacitance in series with a resistance that gives it its time
        // constant, so a positive one lets the ramp start fast and slow down as it charges. A
        // branch may be negative, because it stands for bias lines that the ramp drags through
        // their own filters. Each node holds vint through the branch's lag, with a positive time
        // constant whatever the sign of the branch, and the branch current follows from it.
        I(slow1) <+ V(slow1, vint) + tau_slow1 * ddt(V(slow1, vss));
        I(slow2) <+ V(slow2, vint) + tau_slow2 * ddt(V(slow2, vss));
        I(slow3) <+ V(slow3, vint) + tau_slow3 * ddt(V(slow3, vss));
        I(slow4) <+ V(slow4, vint) + tau_slow4 * ddt(V(slow4, vss));
        I(vint, vss) <+ c_slow1 / tau_slow1 * V(vint, slow1) + c_slow2 / tau_slow2 * V(vint, slow2)
                      + c_slow3 / tau_slow3 * V(vint, slow3) + c_slow4 / tau_slow4 * V(vint, slow4);

        // reset switch, and the charge that opening it leaves on vint through a 10 ns lag
        I(vdd, vint) <+ reset * V(vdd, vint) / (r_reset * (1 + abs(V(vdd, vint)) / reset_knee));
        I(opening) <+ V(opening, vss) - reset + tau_inject * ddt(V(opening, vss));
        I(vint, vss) <+ ddt((q_inject_0 + (q_inject_15 - q_inject_0) * (unit_count - 1) / 15)
                            * V(opening, vss));

        // The ramp drags the sink's bias and the ibias leg, so out moves by each drag gain times
        // the slope of vint through the same lags as the slow branches.
        code_share = (unit_count - 1) / 15;
        drag = blend(k_slow1_a0, k_slow1_a15, k_slow1_b0, k_slow1_b15, code_share, range_b)
                 * V(vint, slow1) / tau_slow1
             + blend(k_slow2_a0, k_slow2_a15, k_slow2_b0, k_slow2_b15, code_share, range_b)
                 * V(vint, slow2) / tau_slow2
             + blend(k_slow3_a0, k_slow3_a15, k_slow3_b0, k_slow3_b15, code_share, range_b)
                 * V(vint, slow3) / tau_slow3
             + blend(k_slow4_a0, k_slow4_a15, k_slow4_b0, k_slow4_b15, code_share, range_b)
                 * V(vint, slow4) / tau_slow4;

        // follower from the supply into the load, shifted by the sink current it carries
        resistance = r_out * (1 + r_out_slope * level);
        drive = offset + gain * V(vint, vss) + follower_square * level * level
              + follower_cube * level * level * level + k_supply * (V(vdd, vss) - v_supply)
              - resistance * i_supply * (bias / bench_measured - 1) + drag;

        // The follower's current above its rest value follows a measured curve of its overdrive,
        // square law above the knee and cut off below. The overdrive is scaled to the curve's
        // slope at rest and the output resistance, and follower_scale moves it to the secant of
        // the row's load current, so a kick that lifts out recovers at the sink's slew rate and
        // the reset step draws milliamperes.
        rest = soft(follower_on, follower_knee);
        conductance = 2 * follower_q / rest / (1 + exp(-follower_on / follower_knee));
        overdrive = (drive - V(out, vss)) * follower_scale / (resistance * conductance);
        opened = soft(overdrive + follower_on, follower_knee) / rest;
        I(vdd, out) <+ follower_q * (opened * opened - 1);
        I(vdd, vss) <+ i_supply * bias / bench_measured;
        I(vint, out) <+ c_gs * ddt(V(vint, out));
        I(out, vss) <+ c_out * ddt(V(out, vss));

        // The noise input carries a unit value held for noise_step, so each density is scaled
        // by the square root of twice the step. The powers are taken between the codes and then
        // between the ranges, and a tiny floor keeps the root's derivative finite.
        current_a = anchored(noise_current_a0 * noise_current_a0, noise_current_a7 * noise_current_a7,
                             noise_current_a15 * noise_current_a15, unit_count);
        current_b = anchored(noise_current_b0 * noise_current_b0, noise_current_b7 * noise_current_b7,
                             noise_current_b15 * noise_current_b15, unit_count);
        voltage_a = anchored(noise_voltage_a0 * noise_voltage_a0, noise_voltage_a7 * noise_voltage_a7,
                             noise_voltage_a15 * noise_voltage_a15, unit_count);
        voltage_b = anchored(noise_voltage_b0 * noise_voltage_b0, noise_voltage_b7 * noise_voltage_b7,
                             noise_voltage_b15 * noise_voltage_b15, unit_count);
        power_current = current_a + range_b * (current_b - current_a) + 1e-60;
        power_voltage = voltage_a + range_b * (voltage_b - voltage_a) + 1e-60;
        I(vint, vss) <+ V(noise, vss) * sqrt(power_current / (2 * noise_step));
        I(out, vss) <+ V(noise, vss) * sqrt(power_voltage / (2 * noise_step)) / resistance;
    end
endmodule

module zebline_calcomp(vdd, vss, out, vcal_hi, vcal_lo, cal_en, cal_az, cal_sel0, cal_sel1, cal_trip);
    inout vdd, vss, out, vcal_hi, vcal_lo, cal_en, cal_az, cal_sel0, cal_sel1, cal_trip;
    electrical vdd, vss, out, vcal_hi, vcal_lo, cal_en, cal_az, cal_sel0, cal_sel1, cal_trip;
    electrical hold, trip;

    // span gain, threshold offset after an auto-zero, delay and droop of the held level
    parameter real span_gain = 1 from (0:inf);
    parameter real offset = 0;
    parameter real delay = 20e-9 from (0:inf);
    parameter real droop = 0;
    parameter real i_on = 0 from [0:inf);
    parameter real tau_track = 20e-9 from (0:inf);
    parameter real v_sharp = 0.2e-3 from (0:inf);
    parameter real v_smooth = 0.25 from (0:inf);

    analog function real logic_level;
        input value, center, width;
        real value, center, width, x;
        begin
            x = (value - center) / (2 * width) + 0.5;
            if (x <= 0)
                logic_level = 0;
            else if (x >= 1)
                logic_level = 1;
            else
                logic_level = x * x * x * (10 + x * (6 * x - 15));
        end
    endfunction

    real half, enabled, zeroing, quarter, others, threshold, decision;

    analog begin
        half = 0.5 * V(vdd, vss);
        enabled = logic_level(V(cal_en, vss), half, v_smooth);
        zeroing = logic_level(V(cal_az, vss), half, v_smooth);
        quarter = logic_level(V(cal_sel0, vss), half, v_smooth);
        others = logic_level(V(cal_sel1, vss), half, v_smooth);

        // The held level tracks out while the auto-zero switches are closed and drifts at the
        // droop rate once they open. Like the ramp model's internal nodes it runs to ground, and
        // a leak of a 20 s time constant gives it an operating point with the switches open.
        I(hold) <+ tau_track * ddt(V(hold)) + (zeroing + 1e-9) * (V(hold) - V(out))
                 - (1 - zeroing) * droop * tau_track;

        // switched quarters move the threshold below the held level
        threshold = V(hold) + offset
                  - span_gain * V(vcal_hi, vcal_lo) * (quarter + 3 * others) / 4;
        decision = enabled * 0.5 * (1 + tanh((threshold - V(out)) / v_sharp));

        // The output follows the decision through one lag whose half-way time is the delay.
        I(trip) <+ V(trip) - decision + delay / ln(2) * ddt(V(trip));
        V(cal_trip, vss) <+ V(vdd, vss) * V(trip);
        I(vdd, vss) <+ enabled * i_on;
    end
endmodule
