`timescale 1ns / 1ps

module ebedge_cal_reset_tb;

  localparam int ResetCycles = 5;
  localparam int WatchCycles = 280;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic recal = 1'b0;
  logic host_clear = 1'b0;
  logic flag_n = 1'b0;
  logic flag_p = 1'b0;
  logic [4:0] code_n;
  logic [4:0] code_p;
  logic clr_n;
  logic clr_p;
  logic alert_n;
  logic alert_p;
  logic busy;
  logic fail;

  ebedge_cal dut (.*);

  // The clock starts only once reset is asserted, because edges taken with
  // an unknown reset would run the logic and hide a register left out of reset.
  logic running = 1'b0;

  always #5 if (running) clk = ~clk;

  // sensors flag below code 9 on one edge in 16, so the first search sees both outcomes
  logic [3:0] count = '0;

  always @(posedge clk) begin
    if (count == 4'd7 && code_n < 9) flag_n <= #0.5 1'b1;
    if (count == 4'd7 && code_p < 9) flag_p <= #0.5 1'b1;
    count <= count + 4'd1;
  end

  always @(posedge clr_n) flag_n <= #0.2 1'b0;
  always @(posedge clr_p) flag_p <= #0.2 1'b0;

  // unknown output bits
  wire [15:0] outputs = {code_n, code_p, clr_n, clr_p, alert_n, alert_p, busy, fail};

  int unknown = 0;
  int samples = 0;

  task automatic sample;
    samples++;
    for (int i = 0; i < 16; i++) if ($isunknown(outputs[i])) unknown++;
  endtask

  initial begin
    // the outputs are x until reset is asserted, which is not counted
    #23 rst_n = 1'b0;
    #2 running = 1'b1;
    @(posedge clk);
    #1 sample();
    repeat (ResetCycles - 1) begin
      @(negedge clk) sample();
      @(posedge clk);
      #1 sample();
    end

    @(negedge clk) rst_n = 1'b1;
    repeat (WatchCycles) begin
      @(posedge clk);
      #1 sample();
      @(negedge clk) sample();
    end

    // a short run counts as one unknown bit so that it cannot pass
    if (samples != 2 * ResetCycles - 1 + 2 * WatchCycles) begin
      $display("failed: %0d samples taken", samples);
      unknown++;
    end
    $display("unknown_after_reset = %0d", unknown);
    $finish;
  end

endmodule
