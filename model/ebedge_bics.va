`include "constants.vams"
`include "disciplines.vams"

// The excursion v is taken from the sensor's own rail (BULK above VSS for the N-sensor, below
// VDD for the P-sensor), so one set of equations serves both. Defaults of fitted parameters are
// round starting figures only.
module ebedge_bics(bulk, ibias, flag, vdd, vss);
    inout bulk, ibias, flag, vdd, vss;
    electrical bulk, ibias, flag, vdd, vss;
    electrical decision, latch, lag;

    // polarity and code
    parameter integer polarity = 1 from [-1:1] exclude 0;      // 1 N-sensor, -1 P-sensor
    parameter integer code = 16 from [0:31];                   // DAC code that calibration left

    // bias input
    parameter real ibias_nominal = 1e-6 from (0:inf);          // A, bench bias of every block run
    parameter real r_bias = 500e3 from (0:inf);                // ohm, bias pin load, not fitted

    // bulk node
    parameter real c_well = 50e-15 from (0:inf);               // F, bulk port capacitance, bulk ac run
    parameter real i_sink = 1e-12 from (0:inf);                // A, sink saturation current, bulk dc sweep
    parameter real n_sink = 1.5 from (0:inf);                  // sink ideality, bulk dc sweep
    parameter real return_ratio = 2 from [0:inf);              // return over comparator current, idle of the bulk dc sweep
    parameter real v_return = 30e-3 from (0:inf);              // V, return saturation voltage, bulk dc sweep

    // comparator and DAC
    parameter real i_base = 2e-6 from [0:inf);                 // A, comparator current at code 0 and v = 0, threshold ramps
    parameter real i_unit = 0.4e-6 from (0:inf);               // A, comparator current per code, threshold ramps
    parameter real n_comparator = 1.4 from (0:inf);            // comparator slope factor, threshold ramps, steps and free-well strikes
    parameter real i_load = 6e-6 from (0:inf);                 // A, decision node load, threshold ramps with the dc sweep

    // decision node and latch
    parameter real c_decision = 10e-15 from (0:inf);           // F, decision node, step runs and free-well strikes
    parameter real tau_flag = 1e-9 from (0:inf);               // s, trip stage and flag driver lag, step runs
    parameter real v_trip = 0.5 from (0:inf);                  // V, decision swing from its clamp to the latch's set, fixed
    parameter real v_top = 1.0 from (0:inf);                   // V, upper clamp of the decision node, fixed
    parameter real w_trip = 10e-3 from (0:inf);                // V, width of the set characteristic, fixed
    parameter real g_clamp = 10e-3 from (0:inf);               // S, decision clamp conductance, fixed
    parameter real w_clamp = 5e-3 from (0:inf);                // V, decision clamp knee, fixed
    parameter real latch_gain = 4 from (2:inf);                // latch loop gain at its balance point, fixed
    parameter real tau_latch = 20e-12 from (0:inf);            // s, latch regeneration time, fixed
    parameter real t_power_on = 0.2e-9 from (0:inf);           // s, fading clear of the latch from time 0, fixed
    parameter real r_flag = 1e3 from (0:inf);                  // ohm, flag driver, fixed

    real vt, v, scale, i_code, i_comparator, i_return, i_sinking;
    real i_clamp, set, clear, state, hold, dv;

    analog function real softplus;
        input x;
        real x;
        softplus = (x > 30) ? x : ln(1 + exp(x));
    endfunction

    analog begin
        vt = $vt;

        // bias current sets every current of the sensor
        if (polarity > 0) begin
            v = V(bulk, vss);
            I(vdd, ibias) <+ V(vdd, ibias) / r_bias;
            scale = V(vdd, ibias) / (r_bias * ibias_nominal);
        end else begin
            v = V(vdd, bulk);
            I(ibias, vss) <+ V(ibias, vss) / r_bias;
            scale = V(ibias, vss) / (r_bias * ibias_nominal);
        end

        // comparator: weak inversion with its source on the bulk node
        i_code = scale * (i_base + code * i_unit);
        i_comparator = i_code * limexp(-v / (n_comparator * vt));

        // bulk node charge balance: strike in at the port, sink and return out, comparator in
        i_return = return_ratio * i_code * (1 - limexp(-v / v_return));
        i_sinking = i_sink * (limexp(v / (n_sink * vt)) - 1);
        if (polarity > 0)
            I(bulk, vss) <+ c_well * ddt(V(bulk, vss)) + i_sinking + i_return - i_comparator;
        else
            I(vdd, bulk) <+ c_well * ddt(V(vdd, bulk)) + i_sinking + i_return - i_comparator;

        // decision node: load against comparator, clamped at 0 and v_top
        dv = V(decision);
        i_clamp = g_clamp * w_clamp * (softplus((dv - v_top) / w_clamp) - softplus(-dv / w_clamp));
        I(decision) <+ c_decision * ddt(V(decision)) + i_comparator - scale * i_load + i_clamp;

        // latch: bistable at 0 (clear) and 1 (set), pushed to 1 once the decision node trips
        // The model has no CLR pin, so a clear that fades within about 2 ns of time 0 gives the
        // operating point a single solution, the cleared latch.
        state = V(latch);
        set = 0.5 * (1 + tanh((dv - v_trip) / w_trip));
        clear = 4 * limexp(-$abstime / t_power_on);
        hold = 0.5 * (tanh(latch_gain * (state - 0.5)) / tanh(latch_gain / 2) + 1) - state;
        I(latch) <+ 1e-3 * (tau_latch * ddt(V(latch)) - hold - set * (1 - state) + clear * state);

        // flag follows the latch through the lag of the trip stage and the driver
        I(lag) <+ 1e-3 * (tau_flag * ddt(V(lag)) + V(lag) - state);
        I(flag, vss) <+ (V(flag, vss) - V(lag) * V(vdd, vss)) / r_flag;
    end
endmodule
