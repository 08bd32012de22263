// kokum_cal testbench

`timescale 1ps / 1ps

module kokum_cal_tb;

  localparam int Period = 1000;
  localparam int Never = 16;

  // Routed outputs leave up to 1 ns after the falling edge, and the tank and the comparator's
  // input take 2.2 ns more to follow a new code. CMP changes 0.95 ns after its strobe, where
  // cmp_alt reads it within 10% of the right rail, 50 ps before the capturing edge; no bench
  // times CMP's own delay. The detector holds the start-up overshoot for a while, so the comparator
  // reads 1 then whatever the code.
  localparam int OutputDelay = 1000;
  localparam int SettleTime = 2200;
  localparam int DecisionTime = 950;
  localparam int OvershootTime = 2500;
  localparam int FirstWait = 6;
  localparam int TrialWait = 5;
  localparam int Cycles = FirstWait + 5 * TrialWait + 1;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       enable;
  logic [4:0] band;
  logic       cmp;
  logic       osc_en;
  logic [3:0] tail;
  logic       done;
  logic       short;
  logic       over;
  logic       search;

  logic [3:0] tail_seen;
  logic [3:0] tail_settled;
  logic       osc_seen;
  time        osc_on_time;
  int         threshold = Never;

  int         passed = 0;
  int         failed = 0;

  logic [3:0] expect_code[0:Cycles-1];
  int         expect_done;
  logic [3:0] expect_final;
  logic       expect_short;
  logic       expect_over;

  kokum_cal dut (.*);

  always #(Period / 2) clk = ~clk;

  // Delay the outputs as routed logic would
  always @(tail) tail_seen <= #OutputDelay tail;
  always @(tail_seen) tail_settled <= #SettleTime tail_seen;
  always @(osc_en) osc_seen <= #OutputDelay osc_en;
  always @(posedge osc_seen) osc_on_time = $time;

  // Strobe the behavioural comparator
  always @(posedge clk)
    cmp <= #DecisionTime (osc_seen === 1'b1)
        && (($time - osc_on_time < OvershootTime) || (int'(tail_settled) >= threshold));

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("case %s: pass", name);
    end else begin
      failed++;
      $display("case %s: FAIL %s", name, detail);
    end
  endtask

  // Reduce with XOR, since any X or Z bit turns the parity to X
  function automatic bit outputs_known();
    return (^{osc_en, tail, done, short, over, search}) !== 1'bx;
  endfunction

  // Apply inputs just after a rising edge
  task automatic next_rise();
    @(posedge clk);
    #100;
  endtask

  // Work out the trial codes that a comparator at level must give
  task automatic plan_search(input int level);
    logic [3:0] result;
    logic [3:0] trial;
    int         cycle;

    result = 4'b1111;
    cycle  = 0;
    for (int b = 3; b >= 0; b--) begin
      trial = result & ~(4'b0001 << b);
      repeat ((b == 3) ? FirstWait : TrialWait) begin
        expect_code[cycle] = trial;
        cycle++;
      end
      if (int'(trial) >= level) result = trial;
    end

    repeat (TrialWait) begin
      expect_code[cycle] = result;
      cycle++;
    end
    expect_done = cycle;
    if (result != 4'd0) begin
      repeat (TrialWait) begin
        expect_code[cycle] = result - 4'd1;
        cycle++;
      end
      expect_done = cycle;
    end
    while (cycle < Cycles) begin
      expect_code[cycle] = result;
      cycle++;
    end
    expect_final = result;
    expect_short = (result == 4'd15) && (level > 15);
    expect_over  = (result == 4'd0);
  endtask

  // Follow a search from the next falling edge and compare every cycle
  task automatic check_search(input string name, input int level, input bit osc_after);
    string detail;
    bit    ok;

    plan_search(level);
    ok = 1'b1;
    detail = "";
    for (int c = 0; c < Cycles; c++) begin
      @(negedge clk);
      #1;
      if (ok && tail !== expect_code[c]) begin
        ok = 1'b0;
        $sformat(detail, "cycle %0d tail %0d, expected %0d", c, tail, expect_code[c]);
      end
      if (ok && done !== (c >= expect_done)) begin
        ok = 1'b0;
        $sformat(detail, "cycle %0d done %b, expected done at cycle %0d", c, done, expect_done);
      end
      if (ok && osc_en !== ((c < expect_done) ? 1'b1 : osc_after)) begin
        ok = 1'b0;
        $sformat(detail, "cycle %0d osc_en %b", c, osc_en);
      end
      if (ok && search !== (c < expect_done)) begin
        ok = 1'b0;
        $sformat(detail, "cycle %0d search %b, expected it low from cycle %0d", c, search,
                 expect_done);
      end
    end
    if (ok && (short !== expect_short || over !== expect_over)) begin
      ok = 1'b0;
      $sformat(detail, "short %b over %b, expected %b %b", short, over, expect_short, expect_over);
    end
    report(name, ok, detail);
  endtask

  // Release a one-cycle start pulse
  task automatic pulse_start();
    start = 1'b1;
    fork
      begin
        next_rise();
        start = 1'b0;
      end
    join_none
  endtask

  initial begin
    string detail;
    bit    ok;
    static int    levels[6] = '{0, 1, 7, 8, 15, Never};
    static string names[6] = '{"threshold_0", "threshold_1", "threshold_7", "threshold_8",
                               "threshold_15", "threshold_never"};

    // Hold reset from time zero
    rst_n  = 1'b0;
    start  = 1'b0;
    enable = 1'b0;
    band   = 5'd0;
    #1;
    ok = outputs_known() && {osc_en, tail, done, short, over, search} == '0;
    repeat (3) @(negedge clk);
    #1;
    ok = ok && outputs_known() && {osc_en, tail, done, short, over, search} == '0;
    next_rise();
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    #1;
    ok = ok && outputs_known() && {osc_en, tail, done, short, over, search} == '0;
    report("reset_outputs", ok, "an output is X, Z or set");

    // Enable after reset with no start
    next_rise();
    band = 5'd3;
    threshold = 6;
    enable = 1'b1;
    check_search("enable_after_reset", 6, 1'b1);

    // Change band while enabled
    next_rise();
    band = 5'd4;
    threshold = 9;
    check_search("band_change_enabled", 9, 1'b1);

    // Change band again in mid-search
    next_rise();
    band = 5'd5;
    threshold = 11;
    repeat (4) @(negedge clk);
    next_rise();
    band = 5'd6;
    threshold = 3;
    check_search("band_change_mid_search", 3, 1'b1);

    // Cycle enable on the same band
    next_rise();
    enable = 1'b0;
    @(negedge clk);
    #1;
    ok = (osc_en === 1'b0) && (tail === 4'd3) && (done === 1'b1);
    repeat (3) next_rise();
    threshold = 10;
    enable = 1'b1;
    @(negedge clk);
    #1;
    ok = ok && (osc_en === 1'b1) && (tail === 4'd3) && (search === 1'b0);
    repeat (Cycles) begin
      @(negedge clk);
      #1;
      ok = ok && (osc_en === 1'b1) && (tail === 4'd3) && (done === 1'b1) && (search === 1'b0);
    end
    report("enable_cycle_stored", ok, "tail moved, osc_en late or search raised");

    // Judge the first trial only after the start-up overshoot
    next_rise();
    enable = 1'b0;
    repeat (2) next_rise();
    threshold = 12;
    pulse_start();
    check_search("first_trial_after_overshoot", 12, 1'b0);

    // Change band while disabled
    next_rise();
    enable = 1'b0;
    repeat (2) next_rise();
    band = 5'd7;
    threshold = 12;
    @(negedge clk);
    #1;
    ok = (done === 1'b0) && (osc_en === 1'b0);
    report("band_change_disabled", ok, "done still set or osc_en high");
    repeat (2) next_rise();
    band = 5'd6;
    threshold = 5;
    repeat (2) next_rise();
    enable = 1'b1;
    check_search("enable_after_clear", 5, 1'b1);

    // Calibrate with start while disabled
    next_rise();
    enable = 1'b0;
    repeat (3) next_rise();
    for (int i = 0; i < 6; i++) begin
      threshold = levels[i];
      pulse_start();
      check_search(names[i], levels[i], 1'b0);
      repeat (2) next_rise();
      detail = $sformatf("tail %0d osc_en %b done %b", tail, osc_en, done);
      report({names[i], "_held"}, tail === expect_final && osc_en === 1'b0 && done === 1'b1,
             detail);
    end

    // Reset in mid-search, then search again on enable
    next_rise();
    band = 5'd9;
    threshold = 4;
    pulse_start();
    repeat (8) @(negedge clk);
    #1;
    ok = (search === 1'b1) && (osc_en === 1'b1) && (done === 1'b0);
    next_rise();
    rst_n = 1'b0;
    #1;
    ok = ok && outputs_known() && {osc_en, tail, done, short, over, search} == '0;
    repeat (2) next_rise();
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    #1;
    ok = ok && outputs_known() && {osc_en, tail, done, short, over, search} == '0;
    report("reset_mid_search", ok, "search or another output survived reset");
    next_rise();
    threshold = 13;
    enable = 1'b1;
    check_search("enable_after_reset_mid_search", 13, 1'b1);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "kokum_cal testbench failed");
    $finish;
  end

endmodule
