`timescale 1ns/1ps

module mdll_ctrl_tb;

  localparam real Period = 4.0;
  localparam int  Window = 8;
  localparam int  SkipWindows = 2;
  localparam int  DivResetCycles = 4;
  localparam int  MaxCycles = 1000;

  logic       clk = 1'b0;
  logic       running = 1'b1;
  logic       rst_n = 1'b1;
  logic       sub;
  logic       bypass;
  logic       preset_load;
  logic [7:0] preset_code;
  logic [7:0] code;
  logic       cp_en, preset, inj_en, cmp_clr, div_rst, fail, done;

  mdll_ctrl dut (
    .clk, .rst_n, .sub, .bypass, .preset_load, .preset_code,
    .code, .cp_en, .preset, .inj_en, .cmp_clr, .div_rst, .fail, .done
  );

  // clock stops at the end so that vvp runs out of events and exits quietly
  always #(Period / 2) if (running) clk = ~clk;

  // frequency model
  // The ring is fast (sub) when the band code is above the target. A window
  // with the code inside the dead band gives bypass instead.
  real target;
  real ramp;
  real dead_band;
  logic model_on;
  logic forced_sub;

  always @* begin
    if (model_on) begin
      bypass = (code - target < dead_band / 2.0) && (target - code < dead_band / 2.0);
      sub    = !bypass && code > target;
    end else begin
      bypass = 1'b0;
      sub    = forced_sub;
    end
  end

  // target drift, applied once per window
  always @(posedge cmp_clr) target = target + ramp;

  // bookkeeping
  int cycle;
  int window_ends;
  logic reset_seen = 1'b0;
  logic unknown_seen = 1'b0;

  always @(posedge clk) cycle <= cycle + 1;

  always @(posedge cmp_clr) if (!div_rst) window_ends++;

  // unknown outputs after the first reset
  always @(negedge clk)
    if (reset_seen && ^{code, cp_en, preset, inj_en, cmp_clr, div_rst, fail, done} === 1'bx)
      unknown_seen = 1'b1;

  int passed = 0;
  int failed = 0;

  task automatic report(input string name, input logic ok);
    $display("case %s: %s", name, ok ? "pass" : "fail");
    if (ok) passed++;
    else    failed++;
  endtask

  task automatic apply_reset(input logic load, input logic [7:0] load_code);
    @(negedge clk);
    rst_n = 1'b0;
    reset_seen = 1'b1;
    preset_load = load;
    preset_code = load_code;
    repeat (2) @(negedge clk);
    window_ends = 0;
    rst_n = 1'b1;
  endtask

  // runs until done or fail, then checks that everything stays frozen
  task automatic run_search(
    input  real  search_target,
    input  real  search_ramp,
    input  real  search_dead_band,
    output logic finished,
    output logic failed_search,
    output int   decisions,
    output logic monotonic_up,
    output logic monotonic_down,
    output logic frozen
  );
    logic [7:0] previous;
    logic [7:0] final_code;
    int k;

    target = search_target;
    ramp = search_ramp;
    dead_band = search_dead_band;
    model_on = 1'b1;
    apply_reset(1'b0, 8'h00);

    monotonic_up = 1'b1;
    monotonic_down = 1'b1;
    previous = code;
    for (k = 0; k < MaxCycles && !done && !fail; k++) begin
      @(negedge clk);
      if (code < previous) monotonic_up = 1'b0;
      if (code > previous) monotonic_down = 1'b0;
      previous = code;
    end
    finished = done;
    failed_search = fail;
    decisions = window_ends - SkipWindows;

    frozen = done ^ fail;
    final_code = code;
    repeat (100) begin
      @(negedge clk);
      if (code !== final_code || done !== finished || fail !== failed_search)
        frozen = 1'b0;
      if (done && (cp_en !== 1'b1 || preset !== 1'b0)) frozen = 1'b0;
      if (fail && (cp_en !== 1'b0 || preset !== 1'b1)) frozen = 1'b0;
    end
  endtask

  function automatic logic near(input real value, input real goal, input real tolerance);
    return value - goal <= tolerance && goal - value <= tolerance;
  endfunction

  logic ok;
  logic finished, failed_search, up, down, frozen;
  int decisions;
  int worst_decisions;
  int t;

  initial begin
    model_on = 1'b0;
    forced_sub = 1'bx;
    preset_load = 1'bx;
    preset_code = 8'hxx;
    target = 0.0;
    ramp = 0.0;
    dead_band = 1.0;
    cycle = 0;

    // reset with unknown inputs, checked right after the asynchronous assertion
    repeat (3) @(posedge clk);
    #1.3 rst_n = 1'b0;
    reset_seen = 1'b1;
    #0.1;
    ok = ^{code, cp_en, preset, inj_en, cmp_clr, div_rst, fail, done} !== 1'bx;
    ok &= code == 8'h80 && div_rst && inj_en && preset && !cp_en && cmp_clr && !done && !fail;
    repeat (3) @(negedge clk)
      if (^{code, cp_en, preset, inj_en, cmp_clr, div_rst, fail, done} === 1'bx) ok = 1'b0;
    forced_sub = 1'b0;
    preset_load = 1'b0;
    preset_code = 8'h00;
    rst_n = 1'b1;
    t = cycle;
    while (div_rst && cycle - t < 20) @(negedge clk);
    ok &= cycle - t == DivResetCycles && inj_en && preset && !cp_en;
    repeat (3 * (Window + 1)) @(negedge clk)
      if (^{code, cp_en, preset, inj_en, cmp_clr, div_rst, fail, done} === 1'bx) ok = 1'b0;
    report("reset", ok && !unknown_seen);

    // window timing: one clear cycle, then Window cycles of integration
    model_on = 1'b1;
    target = 40.0;
    ramp = 0.0;
    dead_band = 1.0;
    apply_reset(1'b0, 8'h00);
    ok = 1'b1;
    @(negedge div_rst);
    for (int w = 0; w < 4; w++) begin
      @(negedge clk);
      if (cmp_clr !== 1'b1) ok = 1'b0;
      repeat (Window) begin
        @(negedge clk);
        if (cmp_clr !== 1'b0) ok = 1'b0;
      end
    end
    report("window_timing", ok);

    // middle band
    run_search(100.0, 0.0, 1.0, finished, failed_search, decisions, up, down, frozen);
    report("middle", finished && !failed_search && frozen && near(code, 100.0, 1.0));

    // top band
    run_search(250.0, 0.0, 1.0, finished, failed_search, decisions, up, down, frozen);
    report("top_band", finished && !failed_search && frozen && near(code, 250.0, 1.0));

    // every band, ending on bypass
    ok = 1'b1;
    worst_decisions = 0;
    for (int b = 0; b < 256; b++) begin
      run_search(real'(b), 0.0, 1.0, finished, failed_search, decisions, up, down, frozen);
      if (!(finished && !failed_search && frozen && near(code, real'(b), 1.0))) begin
        ok = 1'b0;
        $display("  target %0d: code %0d done %b fail %b", b, code, done, fail);
      end
      if (decisions > worst_decisions) worst_decisions = decisions;
    end
    $display("  every_band: at most %0d decisions", worst_decisions);
    report("every_band", ok);

    // every boundary between bands, no dead band, ending on reversals
    ok = 1'b1;
    worst_decisions = 0;
    for (int b = 0; b < 255; b++) begin
      run_search(real'(b) + 0.5, 0.0, 0.0, finished, failed_search, decisions, up, down, frozen);
      if (!(finished && !failed_search && frozen && near(code, real'(b) + 0.5, 0.5))) begin
        ok = 1'b0;
        $display("  target %0d.5: code %0d done %b fail %b", b, code, done, fail);
      end
      if (decisions > worst_decisions) worst_decisions = decisions;
    end
    $display("  every_boundary: at most %0d decisions", worst_decisions);
    report("every_boundary", ok);

    // above range: saturates at the top and fails after two pushes there
    run_search(300.0, 0.0, 1.0, finished, failed_search, decisions, up, down, frozen);
    report("above_range", !finished && failed_search && frozen && up && code == 8'hff &&
                          dut.word == 12'hfff && decisions == 4);

    // below range
    run_search(-20.0, 0.0, 1.0, finished, failed_search, decisions, up, down, frozen);
    report("below_range", !finished && failed_search && frozen && down && code == 8'h00 &&
                          dut.word == 12'h000 && decisions == 4);

    // a target drifting faster than the search can follow hits the window limit
    run_search(60.0, 1.0, 0.0, finished, failed_search, decisions, up, down, frozen);
    report("window_limit", !finished && failed_search && frozen && decisions == 40 &&
                           code != 8'hff && code != 8'h00);

    // preset load skips the search
    model_on = 1'b0;
    forced_sub = 1'b1;
    apply_reset(1'b1, 8'ha5);
    @(negedge clk);
    preset_code = 8'h11;
    ok = code == 8'ha5 && dut.word == 12'ha58;
    t = cycle;
    while (div_rst && cycle - t < 20) @(negedge clk);
    t = cycle;
    while (preset && cycle - t < 20) @(negedge clk);
    ok &= cycle - t == 2 && cp_en && done && !fail;
    repeat (10 * (Window + 1)) begin
      @(negedge clk);
      if (code !== 8'ha5 || preset !== 1'b0 || cp_en !== 1'b1 || done !== 1'b1) ok = 1'b0;
    end
    report("preset_load", ok);

    report("no_unknown_outputs", !unknown_seen);

    $display("%0d passed, %0d failed", passed, failed);
    running = 1'b0;
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
