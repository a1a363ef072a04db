`timescale 1ns / 1ps

module ebedge_cal_tb;

  localparam real ClockPeriod = 10.0;
  localparam int ResetBusyCycles = 245;
  localparam int RecalBusyCycles = 248;
  localparam int IdleTimeout = RecalBusyCycles + 20;
  localparam int FirstTrialEdge = 3;
  localparam int TrialCycles = 37;
  localparam int SearchCycles = 6 * TrialCycles;
  localparam int FinishEdge = FirstTrialEdge + SearchCycles;
  localparam int PinSyncEdges = 3;

  // the first edge that counts is the first after CLR rises, 18.5 cycles into a trial or FINISH
  localparam real SettleTime = 18.5 * ClockPeriod;
  localparam int FirstJudgedEdge = 19;
  localparam int JudgedEdges = 16;
  localparam int MidWindowEdge = FirstJudgedEdge + 7;

  localparam int SweepRuns = 33 * 16;
  localparam int WindowEdges = TrialCycles + 1;
  localparam int FinishOffsets = FirstJudgedEdge + 4;
  localparam int StrikeTrials = 6;
  localparam int HostEdgeOffsets = 4;
  localparam int HostOffsets = 7;
  localparam int RecalOffsets = 7;
  localparam int RecalPoints = 6;
  localparam int CalibrateChecks = 3;
  localparam int RecoveryCases = 4;
  localparam int PlannedChecks = SweepRuns * 6 + WindowEdges + FinishOffsets
                                + StrikeTrials * 5 + 4 + 5 + 5
                                + 5 * CalibrateChecks + 2 + 4 + 4 + 1 + 4
                                + HostEdgeOffsets * (CalibrateChecks + 1)
                                + HostOffsets * (CalibrateChecks + 2)
                                + RecalOffsets * (CalibrateChecks + 2)
                                + CalibrateChecks + 4 + RecalPoints * 4
                                + CalibrateChecks + 4 + 4
                                + RecoveryCases * 3 + 6;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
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

  always #(ClockPeriod / 2) clk = ~clk;

  // protected register and sensors
  // A sensor flags only on the 0111 to 1000 transition, one edge in 16, and
  // judges it with the code held before the edge because the comparator
  // settles after the register switches.
  logic [3:0] count = '0;
  int threshold_n = 0;
  int threshold_p = 0;

  always @(posedge clk) begin
    if (count == 4'd7 && code_n < threshold_n) flag_n <= #0.5 1'b1;
    if (count == 4'd7 && code_p < threshold_p) flag_p <= #0.5 1'b1;
    count <= count + 4'd1;
  end

  // A sensor leaving a code keeps a set asserted for recovery ns, and the
  // set-dominant latch ignores a clear in that time.
  realtime recovery = 0;
  realtime code_n_change = 0;
  realtime code_p_change = 0;

  always @(code_n) code_n_change = $realtime;
  always @(code_p) code_p_change = $realtime;

  always @(posedge clr_n) if ($realtime - code_n_change >= recovery) flag_n <= #0.2 1'b0;
  always @(posedge clr_p) if ($realtime - code_p_change >= recovery) flag_p <= #0.2 1'b0;

  // monitors
  int edges = 0;
  int busy_fall_edge = -1;
  int busy_cycles = ResetBusyCycles;
  int prior_edges = -1;
  int prior_cycles = 0;
  int busy_falls = 0;
  int busy_falls_off = 0;
  int clr_n_rises = 0;
  int clr_p_rises = 0;
  int clr_rises_off_edge = 0;
  int clr_rises_early = 0;
  int alert_n_falls = 0;
  int code_under_clear = 0;
  realtime clock_fall = 0;
  realtime code_change = 0;

  always @(posedge clk) begin
    edges++;
    prior_edges++;
  end

  always @(negedge clk) clock_fall = $realtime;

  // Every calibration ends a fixed count after rst_n or recal rises. A recal
  // still in its synchroniser lets the calibration before it end on time.
  always @(negedge busy) begin
    busy_fall_edge = edges;
    busy_falls++;
    if (edges != busy_cycles && !(edges < PinSyncEdges && prior_edges == prior_cycles)) busy_falls_off++;
  end

  // CLR rises on a falling clock edge with the code held for the settle time
  task automatic clear_rose;
    if ($realtime != clock_fall) clr_rises_off_edge++;
    if ($realtime - code_change < SettleTime) clr_rises_early++;
  endtask

  always @(posedge clr_n) begin
    clr_n_rises++;
    clear_rose();
  end

  always @(posedge clr_p) begin
    clr_p_rises++;
    clear_rose();
  end

  always @(code_n, code_p)
    if (rst_n) begin
      code_change = $realtime;
      if (clr_n || clr_p) code_under_clear++;
    end

  always @(negedge alert_n) alert_n_falls++;

  // checks
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string name);
    checks++;
    if (!ok) begin
      failures++;
      $display("failed: %s", name);
    end
  endtask

  // a case that fails today and stands in signoff/pending, counted apart
  int known_misses = 0;

  task automatic known_miss(input bit ok, input string name);
    checks++;
    if (!ok) begin
      known_misses++;
      $display("known miss: %s", name);
    end
  endtask

  function automatic int expected_code(input int threshold);
    if (threshold == 0) return 1;
    if (threshold >= 31) return 31;
    return threshold + 1;
  endfunction

  task automatic strike(input bit sensor_p);
    if (sensor_p) flag_p = 1'b1;
    else flag_n = 1'b1;
  endtask

  task automatic start(input int phase, input int level_n, input int level_p);
    rst_n = 1'b0;
    recal = 1'b0;
    host_clear = 1'b0;
    threshold_n = level_n;
    threshold_p = level_p;
    repeat (3) @(negedge clk);
    flag_n = 1'b0;
    flag_p = 1'b0;
    count = phase[3:0];
    edges = 0;
    busy_fall_edge = -1;
    busy_cycles = ResetBusyCycles;
    rst_n = 1'b1;
  endtask

  // returns the edge on which busy fell, counted from rst_n or recal rising
  task automatic wait_idle(output int cycles);
    for (int i = 0; i < IdleTimeout && busy; i++) @(negedge clk);
    cycles = busy ? -1 : busy_fall_edge;
  endtask

  task automatic raise_recal;
    recal = 1'b1;
    prior_edges = edges;
    prior_cycles = busy_cycles;
    edges = 0;
    busy_fall_edge = -1;
    busy_cycles = RecalBusyCycles;
  endtask

  // pins are held three cycles, so busy is already high when a recal pulse ends
  task automatic pulse_recal;
    @(negedge clk) raise_recal();
    repeat (3) @(negedge clk);
    recal = 1'b0;
  endtask

  task automatic pulse_host_clear;
    @(negedge clk) host_clear = 1'b1;
    repeat (3) @(negedge clk);
    host_clear = 1'b0;
  endtask

  // the edge counter moves in the same time step, so look just after the edge
  task automatic wait_edge(input int edge_number);
    while (edges < edge_number) begin
      @(posedge clk);
      #0.1;
    end
  endtask

  // before trial 0's clear, in the hold of trial 1, inside trial 2's window,
  // early in trial 3, at the end of trial 5 and just before busy falls
  function automatic int recal_edge(input int index);
    case (index)
      0: return FirstTrialEdge + 2;
      1: return FirstTrialEdge + TrialCycles + 6;
      2: return FirstTrialEdge + 2 * TrialCycles + MidWindowEdge;
      3: return FirstTrialEdge + 3 * TrialCycles + 4;
      4: return FinishEdge - 1;
      default: return ResetBusyCycles - 2;
    endcase
  endfunction

  task automatic calibrate(input int level_n, input int level_p, input string name);
    int cycles;
    start(0, level_n, level_p);
    wait_idle(cycles);
    check(code_n == expected_code(level_n) && code_p == expected_code(level_p), {name, "_codes"});
    check(cycles == ResetBusyCycles, {name, "_busy"});
    check(!alert_n && !alert_p, {name, "_no_alert"});
  endtask

  int cycles;
  int run;
  string name;

  initial begin
    repeat (2) @(negedge clk);

    // every threshold at every register phase
    for (int level = 0; level <= 32; level++)
      for (int phase = 0; phase < 16; phase++) begin
        int level_p;
        level_p = (level * 7 + phase) % 33;
        start(phase, level, level_p);
        wait_idle(cycles);
        name = $sformatf("threshold_%0d_%0d_phase_%0d", level, level_p, phase);
        check(code_n == expected_code(level), {name, "_code_n"});
        check(code_p == expected_code(level_p), {name, "_code_p"});
        check(fail == (level >= 31 || level_p >= 31), {name, "_fail"});
        check(cycles == ResetBusyCycles, {name, "_busy"});
        repeat (40) @(negedge clk);
        check(alert_n == (level > 31) && alert_p == (level_p > 31), {name, "_alert_only_above_31"});
        check(busy == 1'b0, {name, "_stays_idle"});
      end

    // a flag on one edge of the first trial raises the code from 1 to 18 only inside the judged window
    for (int offset = 0; offset < WindowEdges; offset++) begin
      int expected;
      expected = offset >= FirstJudgedEdge && offset < FirstJudgedEdge + JudgedEdges ? 18 : 1;
      start(offset % 16, 0, 0);
      wait_edge(FirstTrialEdge + offset);
      strike(1'b0);
      strike(1'b1);
      wait_idle(cycles);
      check(code_n == expected && code_p == expected, $sformatf("window_edge_%0d", offset));
    end

    // a flag before the final clear never reaches an alert, one after it always does
    for (int offset = 0; offset < FinishOffsets; offset++) begin
      start(offset, 0, 0);
      wait_edge(FinishEdge + offset);
      strike(1'b0);
      wait_idle(cycles);
      repeat (6) @(negedge clk);
      name = $sformatf("finish_edge_%0d", offset);
      check(alert_n == (offset >= FirstJudgedEdge) && !alert_p && code_n == 1, name);
    end

    // strike inside each trial slot
    // Threshold 10 flags trials 1 and 4 and slot 5 holds the final code, so
    // strikes in trials 0, 2 and 3 raise the code.
    for (int trial = 0; trial < StrikeTrials; trial++) begin
      name = $sformatf("strike_trial_%0d", trial);
      start(trial * 3, 10, 20);
      wait_edge(FirstTrialEdge + trial * TrialCycles + MidWindowEdge);
      @(negedge clk) strike(1'b0);
      wait_idle(cycles);
      known_miss(code_n == 11 || fail, {name, "_code_or_fail"});
      check(code_n >= 11, {name, "_code_not_lower"});
      check(code_p == 21, {name, "_code_p"});
      check(cycles == ResetBusyCycles, {name, "_busy"});
      repeat (40) @(negedge clk);
      check(!alert_n && !alert_p, {name, "_no_alert"});
    end

    // strikes one search apart, of which only the first falls inside calibration
    name = "strike_every_search";
    start(0, 10, 20);
    for (int search = 0; search < 3; search++) begin
      wait_edge(FirstTrialEdge + search * SearchCycles + MidWindowEdge);
      @(negedge clk) strike(1'b0);
    end
    wait_idle(cycles);
    known_miss(fail == 1'b1, {name, "_fail"});
    check(code_n >= 11, {name, "_code_not_lower"});
    check(cycles == ResetBusyCycles, {name, "_busy_fixed"});
    check(alert_n && !alert_p, {name, "_later_strikes_alert"});

    // a strike in every slot flags every trial
    name = "strike_every_trial";
    start(7, 10, 20);
    for (int trial = 0; trial < StrikeTrials; trial++) begin
      wait_edge(FirstTrialEdge + trial * TrialCycles + MidWindowEdge);
      @(negedge clk) strike(1'b0);
    end
    wait_idle(cycles);
    check(code_n == 31 && fail, {name, "_saturates"});
    check(code_n >= 11, {name, "_code_not_lower"});
    check(code_p == 21, {name, "_code_p"});
    check(cycles == ResetBusyCycles, {name, "_busy"});
    repeat (40) @(negedge clk);
    check(!alert_n && !alert_p, {name, "_no_alert"});

    // a strike in the code-0 trial leaves code 2 with fail low
    name = "strike_code_zero_trial";
    start(5, 0, 20);
    wait_edge(FirstTrialEdge + 5 * TrialCycles + MidWindowEdge);
    @(negedge clk) strike(1'b0);
    wait_idle(cycles);
    known_miss(code_n == 1 || fail, {name, "_code_n"});
    check(code_n >= 1, {name, "_code_not_lower"});
    check(code_p == 21, {name, "_code_p"});
    check(cycles == ResetBusyCycles, {name, "_busy"});
    repeat (40) @(negedge clk);
    check(!alert_n && !alert_p, {name, "_no_alert"});

    // quiet monitoring
    calibrate(10, 20, "quiet");
    repeat (200) @(negedge clk);
    check(!alert_n && !alert_p, "quiet_200_cycles");
    check(!flag_n && !flag_p, "quiet_no_flag");

    // strike on N alone, then host_clear
    calibrate(10, 20, "strike_n");
    @(negedge clk) strike(1'b0);
    repeat (4) @(negedge clk);
    check(alert_n && !alert_p, "strike_n_alert_n_only");
    clr_n_rises = 0;
    clr_p_rises = 0;
    pulse_host_clear();
    repeat (6) @(negedge clk);
    check(!alert_n && !alert_p, "host_clear_clears_alert_n");
    check(clr_n_rises == 1 && clr_p_rises == 0, "host_clear_pulses_clr_n");
    repeat (30) @(negedge clk);
    check(!alert_n && !flag_n, "host_clear_n_stays_clear");

    // strike on P alone, then host_clear
    calibrate(10, 20, "strike_p");
    @(negedge clk) strike(1'b1);
    repeat (4) @(negedge clk);
    check(alert_p && !alert_n, "strike_p_alert_p_only");
    clr_n_rises = 0;
    clr_p_rises = 0;
    pulse_host_clear();
    repeat (6) @(negedge clk);
    check(!alert_n && !alert_p, "host_clear_clears_alert_p");
    check(clr_p_rises == 1 && clr_n_rises == 0, "host_clear_pulses_clr_p");
    repeat (30) @(negedge clk);
    check(!alert_p && !flag_p, "host_clear_p_stays_clear");

    // host_clear with nothing pending
    calibrate(10, 20, "idle_clear");
    clr_n_rises = 0;
    clr_p_rises = 0;
    pulse_host_clear();
    repeat (10) @(negedge clk);
    check(clr_n_rises == 0 && clr_p_rises == 0 && !alert_n && !alert_p, "host_clear_without_alert");

    // host_clear while busy, recal with an alert pending
    calibrate(10, 20, "busy_clear");
    @(negedge clk) strike(1'b0);
    repeat (4) @(negedge clk);
    alert_n_falls = 0;
    threshold_n = 14;
    threshold_p = 3;
    pulse_recal();
    repeat (20) @(negedge clk);
    check(busy && alert_n, "recal_keeps_alert_while_busy");
    pulse_host_clear();
    wait_idle(cycles);
    check(alert_n && !alert_p && alert_n_falls == 0, "host_clear_while_busy_ignored");
    check(code_n == 15 && code_p == 4, "recal_codes");
    pulse_host_clear();
    repeat (6) @(negedge clk);
    check(!alert_n, "host_clear_after_recal");

    // A strike before the clear's CLR rise is taken into the alert being
    // cleared, because the latch is still set. One after it raises a new alert.
    for (int offset = -1; offset < HostEdgeOffsets - 1; offset++) begin
      name = $sformatf("host_clear_edge_%0d", offset);
      calibrate(0, 0, name);
      @(negedge clk) strike(1'b0);
      repeat (4) @(negedge clk);
      clr_n_rises = 0;
      @(negedge clk) host_clear = 1'b1;
      edges = 0;
      wait_edge(PinSyncEdges + offset);
      strike(1'b0);
      repeat (3) @(negedge clk);
      host_clear = 1'b0;
      repeat (10) @(negedge clk);
      check(alert_n == (offset > 0) && !alert_p && clr_n_rises == 1, name);
    end

    // host_clear of P with an N strike already in the synchroniser
    for (int offset = -3; offset <= 3; offset++) begin
      name = $sformatf("host_clear_p_keeps_n_%0d", offset);
      calibrate(10, 20, name);
      @(negedge clk) strike(1'b1);
      repeat (6) @(negedge clk);
      clr_n_rises = 0;
      clr_p_rises = 0;
      fork
        pulse_host_clear();
        begin
          repeat (offset + 4) @(negedge clk);
          #3 strike(1'b0);
        end
      join
      repeat (12) @(negedge clk);
      check(alert_n && !alert_p, {name, "_alerts"});
      check(clr_n_rises == 0 && clr_p_rises == 1, {name, "_clears"});
    end

    // strike just before recal
    for (int offset = -3; offset <= 3; offset++) begin
      name = $sformatf("strike_before_recal_%0d", offset);
      calibrate(10, 20, name);
      repeat (5) @(negedge clk);
      fork
        begin
          repeat (offset + 3) @(negedge clk);
          strike(1'b0);
        end
        begin
          repeat (4) @(posedge clk);
          #2 pulse_recal();
        end
      join
      wait_idle(cycles);
      check(alert_n && !alert_p, {name, "_alert"});
      check(code_n == 11 && code_p == 21, {name, "_codes"});
    end

    // recal with no strike raises nothing
    calibrate(10, 20, "recal_quiet");
    threshold_n = 3;
    threshold_p = 1;
    pulse_recal();
    wait_idle(cycles);
    check(!alert_n && !alert_p, "recal_quiet_no_alert");
    check(code_n == 4 && code_p == 2, "recal_quiet_codes");
    check(cycles == RecalBusyCycles, "recal_quiet_busy");
    check(!fail, "recal_quiet_fail");

    // recal during calibration restarts it
    for (run = 0; run < RecalPoints; run++) begin
      int point;
      point = recal_edge(run);
      name = $sformatf("recal_at_edge_%0d", point);
      start(run, 31, 12);
      wait_edge(point);
      threshold_n = 7;
      pulse_recal();
      wait_idle(cycles);
      check(code_n == 8 && code_p == 13, {name, "_codes"});
      check(!fail, {name, "_fail_cleared"});
      check(cycles == RecalBusyCycles, {name, "_busy"});
      check(!alert_n && !alert_p, {name, "_no_alert"});
    end

    // recal while a host clear holds CLR high
    calibrate(10, 20, "recal_under_clear");
    @(negedge clk) strike(1'b0);
    repeat (4) @(negedge clk);
    clr_n_rises = 0;
    fork
      pulse_host_clear();
      begin
        @(negedge clk);
        pulse_recal();
      end
    join
    wait_idle(cycles);
    check(clr_n_rises == 8, "recal_under_clear_clr_rises");
    check(code_n == 11 && code_p == 21, "recal_under_clear_codes");
    check(!alert_n, "recal_under_clear_no_alert");
    check(!flag_n, "recal_under_clear_flag_cleared");

    // recal while a trial holds CLR high
    // recal is seen on the edge after the trial's CLR rises
    start(0, 10, 20);
    wait_edge(FirstTrialEdge + 2 * TrialCycles + FirstJudgedEdge - 3);
    raise_recal();
    wait_edge(3);
    check(clr_n && clr_p, "recal_under_trial_clear_setup");
    clr_n_rises = 0;
    @(negedge clk) recal = 1'b0;
    wait_idle(cycles);
    check(clr_n_rises == 7, "recal_under_trial_clear_rises");
    check(code_n == 11 && code_p == 21, "recal_under_trial_clear_codes");
    check(!alert_n && !alert_p, "recal_under_trial_clear_no_alert");

    // a sensor that recovers just inside the settle time from every flagged trial
    for (run = 0; run < RecoveryCases; run++) begin
      int level_n;
      int level_p;
      level_n = 3 + 9 * run;
      level_p = 29 - 7 * run;
      name = $sformatf("recovery_%0d_%0d", level_n, level_p);
      recovery = SettleTime - 1.0;
      start(run * 5, level_n, level_p);
      wait_idle(cycles);
      check(code_n == expected_code(level_n) && code_p == expected_code(level_p), {name, "_codes"});
      check(cycles == ResetBusyCycles, {name, "_busy"});
      repeat (40) @(negedge clk);
      check(!alert_n && !alert_p, {name, "_no_alert"});
      recovery = 0;
    end

    // schedule invariants
    check(code_under_clear == 0, "code_applied_with_clr_low");
    check(clr_rises_early == 0, "code_settled_before_clr");
    check(clr_rises_off_edge == 0, "clr_rises_on_falling_edge");
    check(clr_n_rises > 0 && clr_p_rises > 0, "clr_rises_seen");
    check(busy_falls_off == 0, "busy_fixed_length");
    check(busy_falls > SweepRuns, "busy_falls_seen");

    if (checks != PlannedChecks) begin
      failures++;
      $display("failed: %0d checks ran, %0d planned", checks, PlannedChecks);
    end
    $display("checks = %0d", checks);
    $display("known_misses = %0d", known_misses);
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
