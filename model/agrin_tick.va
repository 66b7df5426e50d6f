`include "constants.vams"
`include "disciplines.vams"

module agrin_tick_model(vdd, vss, eni, vref, clk, nocur, porb, clear_n);
    inout vdd, vss;
    input eni, vref, clear_n;
    output clk, nocur, porb;
    electrical vdd, vss, eni, vref, clk, nocur, porb, clear_n;

    // ramps in volts; the other states run from 0 to 1
    electrical ramp_a, ramp_b, comp_a, comp_b, latch, clock, flag, clear;

    // timing loop
    parameter real r = 13.87e3 from (0:inf);
    parameter real k = 1.0 from (0:inf);
    parameter real c = 2.115e-12 from (0:inf);
    parameter real vtoi_offset = -0.68e-3;
    parameter real comp_offset = 14.23e-3;
    parameter real comp_delay = 0.218e-9 from (0:inf);
    parameter real latch_delay = 0.21e-9 from (0:inf);
    parameter real start_level = 1.95e-3;

    // flags
    parameter real vref_nominal = 0.3 from (0:inf);
    parameter real nocur_fraction = 0.5 from (0:1);
    parameter real nocur_delay = 30e-9 from (0:inf);
    parameter real por_rise = 0.92 from (0:inf);
    parameter real por_hysteresis = 0.04 from [0:inf);
    parameter real vref_present = 0.15 from (0:1);
    parameter real por_delay = 50e-9 from (0:inf);
    // 1: the latch is released by clear_n (a power-on clear outside the
    // model) in place of the model's own clear, which porb still reports
    parameter integer external_clear = 0 from [0:1];

    // edges and switches
    parameter real clk_edge = 0.1e-9 from (0:inf);
    parameter real reset_conductance = 2e-3 from (0:inf);
    parameter real comp_width = 0.5e-3 from (0:inf);

    real supply, enable, run, drive, current, ratio;
    real supply_good, vref_good, steer, charge_a, charge_b;
    real set, reset, state;

    analog function real rise;
        input x, width;
        real x, width;
        begin
            rise = 0.5 * (1.0 + tanh(x / width));
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        enable = rise(V(eni, vss) - 0.5 * supply, 0.02);

        // charging current k (Vref + vos) / R, none without VREF
        drive = V(vref, vss) + vtoi_offset;
        drive = 0.5 * (drive + sqrt(drive * drive + 1e-8));
        current = enable * k * drive / r;

        // power-on clear: supply threshold with hysteresis and VREF present,
        // held asserted while disabled
        supply_good = rise(supply - por_rise + por_hysteresis * V(clear), 2e-3);
        vref_good = rise(V(vref, vss) - vref_present * supply, 2e-3);
        I(clear) <+ V(clear) - enable * supply_good * vref_good;
        I(clear) <+ ddt(por_delay / `M_LN2 * V(clear));

        // the latch runs only while enabled and released
        if (external_clear)
            run = enable * rise(V(clear_n, vss) - 0.5 * supply, 0.02);
        else
            run = enable * rise(V(clear) - 0.5, 0.02);

        // comparators: ramp against VREF plus offset, then a first-order lag
        I(comp_a) <+ V(comp_a) - rise(V(ramp_a, vss) - V(vref, vss) - comp_offset, comp_width);
        I(comp_a) <+ ddt(comp_delay / `M_LN2 * V(comp_a));
        I(comp_b) <+ V(comp_b) - rise(V(ramp_b, vss) - V(vref, vss) - comp_offset, comp_width);
        I(comp_b) <+ ddt(comp_delay / `M_LN2 * V(comp_b));

        // reset-dominant SR latch as a bistable state: q = s !r + q !r, held
        // low unless running. The comparator outputs are sharpened first,
        // because with their lagged levels fed in directly the latch flipped
        // about 0.3 ns early each half period.
        set = rise(V(comp_a) - 0.5, 0.002);
        reset = rise(V(comp_b) - 0.5, 0.002);
        state = V(latch);
        I(latch) <+ state - rise(set * (1.0 - reset) + state - reset - 0.5 - 2.0 * (1.0 - run), 0.05);
        I(latch) <+ ddt(latch_delay / `M_LN2 * state);

        // steering: A charges while the latch is low, B while it is high, the
        // other held at the start level by its reset switch. The steering must
        // switch well within c / reset_conductance, or charge leaks onto the
        // ramp while its reset still holds it.
        steer = rise(state - 0.5, 0.02);
        charge_a = run * (1.0 - steer);
        charge_b = run * steer;
        I(ramp_a, vss) <+ ddt(c * V(ramp_a, vss)) - current * charge_a
            + reset_conductance * (1.0 - charge_a) * (V(ramp_a, vss) - start_level);
        I(ramp_b, vss) <+ ddt(c * V(ramp_b, vss)) - current * charge_b
            + reset_conductance * (1.0 - charge_b) * (V(ramp_b, vss) - start_level);

        // no-current flag
        ratio = current / (k * (vref_nominal + vtoi_offset) / r);
        I(flag) <+ V(flag) - rise(nocur_fraction - ratio, 0.02);
        I(flag) <+ ddt(nocur_delay / `M_LN2 * V(flag));

        // outputs
        I(clock) <+ V(clock) - steer;
        I(clock) <+ ddt(clk_edge / 2.2 * V(clock));
        V(clk, vss) <+ supply * V(clock);
        V(nocur, vss) <+ supply * V(flag);
        V(porb, vss) <+ supply * V(clear);
    end
endmodule
