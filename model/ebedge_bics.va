`include "constants.vams"
`include "disciplines.vams"

// The excursion v is taken from the sensor's own rail (BULK above VSS for the N-sensor, below
// VDD for the P-sensor), so one set of equations serves both. Defaults of fitted parameters are
// round starting figures only.
module ebedge_bics(bulk, ibias, flag, vdd, vss);
    inout bulk, ibias, flag, vdd, vss;
    electrical bulk, ibias, flag, vdd, vss;
    electrical decision, trip, latch, lag, gate, replica;

    // polarity and code
    parameter integer polarity = 1 from [-1:1] exclude 0;      // 1 N-sensor, -1 P-sensor
    parameter integer code = 16 from [0:31];                   // DAC code that calibration left

    // bias input
    parameter real ibias_nominal = 1e-6 from (0:inf);          // A, bench bias of every block run
    parameter real r_bias = 500e3 from (0:inf);                // ohm, bias pin load, not fitted

    // bulk node
    parameter real c_well = 50e-15 from (0:inf);               // F, bulk capacitance, free-well waves from the bulk ac run
    parameter real i_sink = 1e-12 from (0:inf);                // A, sink saturation current, bulk dc sweep and free-well waves
    parameter real n_sink = 1.5 from (0:inf);                  // sink ideality, bulk dc sweep and free-well waves
    parameter real return_ratio = 2 from [0:inf);              // return over comparator current, idle of the bulk dc sweep
    parameter real v_return = 30e-3 from (0:inf);              // V, return saturation voltage, bulk dc sweep and free-well waves
    parameter real tau_gate = 2e-9 from (0:inf);               // s, return gate's recovery, free-well waves
    parameter real v_gate = 0.3 from (0:inf);                  // V, excursion on the return gate per e-fold of return, free-well waves

    // comparator and DAC
    parameter real i_base = 2e-6 from [0:inf);                 // A, comparator current at code 0 and v = 0, threshold ramps; scale from the waves
    parameter real i_unit = 0.4e-6 from (0:inf);               // A, comparator current per code, threshold ramps; scale from the waves
    parameter real n_comparator = 1.4 from (0:inf);            // comparator slope factor, threshold ramps, steps and free-well strikes
    parameter real k_replica = 0.1 from [0:1);                 // fraction of a fast excursion that the replica gate follows, steps and free-well strikes
    parameter real tau_replica = 3e-9 from (0:inf);            // s, replica gate's recovery, ramps against steps and free-well strikes
    parameter real i_load = 6e-6 from (0:inf);                 // A, decision node load, ramps, steps and strikes; scale from the waves

    // decision node and latch
    parameter real c_decision = 10e-15 from (0:inf);           // F, decision node, steps and strikes; scale from the waves
    parameter real tau_flag = 1e-9 from (0:inf);               // s, latch and flag driver lag, step runs
    parameter real w_trip = 0.1 from (0:inf);                  // V, decision swing per e-fold of the trip stage's drive, steps and free-well strikes
    parameter real tau_trip = 1e-9 from (0:inf);               // s, trip stage's integration time, steps and free-well strikes
    parameter real i_trip = 1e-7 from [0:inf);                 // A, trip device's current from the bulk node where its stage holds, free-well waves
    parameter real trip_ratio = 3 from (0:inf);                // largest trip device current over i_trip, fixed
    parameter real v_trip = 0.5 from (0:inf);                  // V, decision swing from its clamp at which the trip stage holds, fixed
    parameter real v_top = 5.0 from (0:inf);                   // V, upper clamp of the decision node, far above v_trip, fixed
    parameter real trip_set = 0.5 from (0:inf);                // trip stage level that sets the latch, fixed
    parameter real u_top = 2.0 from (0:inf);                   // upper clamp of the trip stage, fixed
    parameter real x_cap = 8.0 from (0:inf);                   // largest exponent of the trip stage's drive, fixed
    parameter real w_set = 10e-3 from (0:inf);                 // width of the latch's set characteristic, fixed
    parameter real g_clamp = 10e-3 from (0:inf);               // S, decision clamp conductance, fixed
    parameter real w_clamp = 5e-3 from (0:inf);                // V, decision clamp knee, fixed
    parameter real latch_gain = 4 from (2:inf);                // latch loop gain at its balance point, fixed
    parameter real tau_latch = 20e-12 from (0:inf);            // s, latch regeneration time, fixed
    parameter real t_power_on = 0.2e-9 from (0:inf);           // s, fading clear of the latch, decision node and trip stage from time 0, fixed
    parameter real r_flag = 1e3 from (0:inf);                  // ohm, flag driver, fixed

    real vt, v, scale, i_code, i_comparator, i_return, i_sinking;
    real i_clamp, set, clear, state, hold, dv, u, u_clamp, x, i_tripping;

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

        // replica gate: follows k_replica of a fast excursion and recovers with tau_replica
        I(replica) <+ 1e-3 * (tau_replica * ddt(V(replica) - v) + V(replica));

        // comparator: weak inversion with its source on the bulk node and its gate on the replica
        i_code = scale * (i_base + code * i_unit);
        i_comparator = i_code * limexp(-(v - k_replica * V(replica)) / (n_comparator * vt));

        // return gate: the well's excursion couples onto the return mirror's gate, whose diode
        // pulls it back with tau_gate; the return current grows by e for each v_gate on it
        I(gate) <+ 1e-3 * (tau_gate * ddt(V(gate) - v) + V(gate));

        // decision node: integrates load against comparator below, clamped at 0 and v_top; its
        // swing beyond v_trip in units of w_trip, held softly below x_cap, drives the trip stage
        dv = V(decision);
        x = (dv - v_trip) / w_trip;
        x = x_cap - softplus(x_cap - x);

        // bulk node charge balance: strike in at the port, sink and return out, comparator and
        // trip device in; the trip device's current grows with the trip stage's drive up to
        // trip_ratio times i_trip
        i_return = return_ratio * i_code * (1 - limexp(-v / v_return)) * limexp(V(gate) / v_gate);
        i_sinking = i_sink * (limexp(v / (n_sink * vt)) - 1);
        i_tripping = scale * i_trip * exp(x) / (1 + exp(x) / trip_ratio);
        if (polarity > 0)
            I(bulk, vss) <+ c_well * ddt(V(bulk, vss)) + i_sinking + i_return - i_comparator - i_tripping;
        else
            I(vdd, bulk) <+ c_well * ddt(V(vdd, bulk)) + i_sinking + i_return - i_comparator - i_tripping;

        // decision node's charge: load against comparator, soft clamps, and the clear at time 0
        i_clamp = g_clamp * w_clamp * (softplus((dv - v_top) / w_clamp) - softplus(-dv / w_clamp));
        clear = 4 * limexp(-$abstime / t_power_on);
        I(decision) <+ c_decision * ddt(V(decision)) + i_comparator - scale * i_load + i_clamp + 1e-3 * clear * dv;

        // trip stage: integrates a drive that grows by e for each w_trip of the decision node
        // beyond v_trip, up to e^x_cap, and falls back at 1 / tau_trip below it; clamped at 0
        // (within 3 mV against the drive of -1 at idle) and, far above trip_set, at u_top
        u = V(trip);
        u_clamp = 200 * w_clamp * softplus(-u / w_clamp) - 1e6 * w_clamp * softplus((u - u_top) / w_clamp);
        I(trip) <+ 1e-6 * (tau_trip * ddt(V(trip)) - (exp(x) - 1) - u_clamp + 1e3 * clear * u);

        // latch: bistable at 0 (clear) and 1 (set), pushed to 1 once the trip stage reaches trip_set
        // The model has no CLR pin, so a clear that fades within about 2 ns of time 0, on the
        // decision node and the trip stage as well, gives the operating point a single solution,
        // the cleared latch. Without it the trip device's current could hold a tripped state.
        state = V(latch);
        set = 0.5 * (1 + tanh((u - trip_set) / w_set));
        hold = 0.5 * (tanh(latch_gain * (state - 0.5)) / tanh(latch_gain / 2) + 1) - state;
        I(latch) <+ 1e-3 * (tau_latch * ddt(V(latch)) - hold - set * (1 - state) + clear * state);

        // flag follows the latch through the lag of the latch's output and the flag driver
        I(lag) <+ 1e-3 * (tau_flag * ddt(V(lag)) + V(lag) - state);
        I(flag, vss) <+ (V(flag, vss) - V(lag) * V(vdd, vss)) / r_flag;
    end
endmodule
