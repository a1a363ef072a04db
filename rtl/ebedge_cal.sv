`timescale 1ns / 1ps

module ebedge_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       recal,
    input  logic       host_clear,
    input  logic       flag_n,
    input  logic       flag_p,
    output logic [4:0] code_n,
    output logic [4:0] code_p,
    output logic       clr_n,
    output logic       clr_p,
    output logic       alert_n,
    output logic       alert_p,
    output logic       busy,
    output logic       fail
);

  // The code changes on the rising edge that starts tick 0. The clear is
  // requested at the end of ClearTick and CLR rises on the next falling edge,
  // 18.5 cycles after the code change. A sensor stepping up from a flagged
  // code holds its set for up to 13.5 cycles (N-sensor, ss_cold, four codes),
  // and the set-dominant latch ignores a clear until then. The judgement at
  // JudgeTick sees the 16 register edges that end ticks ClearTick + 1 to
  // ClearTick + 16.
  localparam logic [5:0] ClearTick = 6'd17;
  localparam logic [5:0] JudgeTick = ClearTick + 6'd19;
  localparam logic [5:0] FlushTick = ClearTick + 6'd2;
  localparam logic [5:0] HoldTicks = 6'd3;
  localparam logic [2:0] LastTrial = 3'd5;

  typedef enum logic [2:0] {
    LAUNCH,
    HOLD,
    TRIAL,
    FINISH,
    MONITOR
  } phase_t;

  // reset synchroniser
  logic [1:0] reset_pipe;
  logic       reset_local_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_local_n = reset_pipe[1];

  // state
  phase_t          phase;
  logic [5:0]      tick;
  logic [2:0]      trial;
  logic [1:0][4:0] code;
  logic [1:0][4:0] found;
  logic [1:0]      clear_request;
  logic [1:0]      clear_first;
  logic [1:0]      clear;
  logic            armed;
  logic [1:0]      tag_meta;
  logic [1:0]      tag_sync;
  logic [1:0]      alert;

  // input synchronisers
  logic [1:0] flag_meta;
  logic [1:0] flag_sync;
  logic [2:0] recal_pipe;
  logic [2:0] host_clear_pipe;
  logic       recal_rise;
  logic       host_clear_rise;

  // recal and host_clear act on the synchronised rising edge, so a pin held
  // high gives one calibration or one clear. The edge pipes are preset high
  // so that a pin already high at reset release is not taken as an edge.
  assign recal_rise      = recal_pipe[1] & ~recal_pipe[2];
  assign host_clear_rise = host_clear_pipe[1] & ~host_clear_pipe[2];

  // trial outcome
  logic [1:0][4:0] found_next;
  logic [1:0][4:0] trial_code_next;
  logic [1:0][4:0] final_code;
  logic [1:0]      saturated;
  logic            launch;

  // A strike in a trial can only add a flag, so it can raise the chosen code
  // but never lower it. The raised code is kept and is not reported.
  always_comb begin
    for (int s = 0; s < 2; s++) begin
      found_next[s] = flag_sync[s] ? code[s] : found[s];
      saturated[s] = found[s] >= 5'd30;

      // slot 5 tries code 0 after five quiet trials, otherwise it settles the final code
      if (trial < LastTrial - 3'd1) trial_code_next[s] = found_next[s] | (5'd8 >> trial);
      else if (found_next[s] == 5'd0) trial_code_next[s] = 5'd0;
      else if (found_next[s] >= 5'd30) trial_code_next[s] = 5'd31;
      else trial_code_next[s] = found_next[s] + 5'd2;

      if (found[s] != 5'd0) final_code[s] = code[s];
      else final_code[s] = flag_sync[s] ? 5'd2 : 5'd1;
    end
  end

  always_comb begin
    launch = 1'b0;
    case (phase)
      LAUNCH:  launch = 1'b1;
      // armed flags still reach the alerts during the hold, so a strike just before recal survives
      HOLD:    launch = tick == HoldTicks - 1'b1;
      default: launch = 1'b0;
    endcase
    if (recal_rise) launch = 1'b0;
  end

  // sequencer
  always_ff @(posedge clk or negedge reset_local_n)
    if (!reset_local_n) begin
      flag_meta       <= '0;
      flag_sync       <= '0;
      recal_pipe      <= '1;
      host_clear_pipe <= '1;
      phase           <= LAUNCH;
      tick            <= '0;
      trial           <= '0;
      code            <= {5'd31, 5'd31};
      found           <= '0;
      clear_request   <= '0;
      clear_first     <= '0;
      armed           <= 1'b0;
      tag_meta        <= '0;
      tag_sync        <= '0;
      alert           <= '0;
      busy            <= 1'b1;
      fail            <= 1'b0;
    end else begin
      flag_meta       <= {flag_p, flag_n};
      flag_sync       <= flag_meta;
      recal_pipe      <= {recal_pipe[1:0], recal};
      host_clear_pipe <= {host_clear_pipe[1:0], host_clear};
      tick            <= tick + 1'b1;

      // clear requests last two cycles
      clear_first <= '0;
      for (int s = 0; s < 2; s++) if (!clear_first[s]) clear_request[s] <= 1'b0;

      // Each flag sample carries a tag saying whether the latch was armed
      // with the final code while it was taken. Only tagged samples reach
      // the alerts, so trial flags never do and a stale flag can be masked.
      // Arming with the clear request tags the first sample after CLR rises.
      tag_meta <= {armed, armed};
      tag_sync <= tag_meta;
      for (int s = 0; s < 2; s++) if (tag_sync[s] && flag_sync[s]) alert[s] <= 1'b1;

      if (recal_rise) begin
        phase <= HOLD;
        tick  <= '0;
        busy  <= 1'b1;
        fail  <= 1'b0;
      end else if (launch) begin
        phase <= TRIAL;
        tick  <= '0;
        trial <= '0;
        found <= '0;
        code  <= {5'd16, 5'd16};
        armed <= 1'b0;
      end else begin
        case (phase)
          TRIAL: begin
            if (tick == ClearTick) begin
              clear_request <= '1;
              clear_first   <= '1;
            end

            if (tick == JudgeTick) begin
              tick <= '0;
              if (trial < LastTrial) begin
                trial <= trial + 3'd1;
                found <= found_next;
                code  <= trial_code_next;
              end else begin
                phase <= FINISH;
                code  <= final_code;
                fail  <= |saturated;
              end
            end
          end

          FINISH: begin
            if (tick == ClearTick) begin
              clear_request <= '1;
              clear_first   <= '1;
              armed         <= 1'b1;
            end

            // the synchronisers hold samples taken before CLR until two cycles after the request
            if (tick == FlushTick) begin
              phase <= MONITOR;
              busy  <= 1'b0;
            end
          end

          MONITOR: begin
            tick <= '0;

            // clear only a pending alert and mask its two stale samples
            if (host_clear_rise)
              for (int s = 0; s < 2; s++)
                if (alert[s]) begin
                  alert[s]         <= 1'b0;
                  clear_request[s] <= 1'b1;
                  clear_first[s]   <= 1'b1;
                  tag_meta[s]      <= 1'b0;
                  tag_sync[s]      <= 1'b0;
                end
          end

          default: ;
        endcase
      end
    end

  // CLR rises and falls mid-cycle, away from the protected register's switching
  always_ff @(negedge clk or negedge reset_local_n)
    if (!reset_local_n) clear <= '0;
    else clear <= clear_request;

  // outputs
  assign code_n  = code[0];
  assign code_p  = code[1];
  assign clr_n   = clear[0];
  assign clr_p   = clear[1];
  assign alert_n = alert[0];
  assign alert_p = alert[1];

endmodule
