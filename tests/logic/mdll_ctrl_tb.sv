`timescale 1ns/1ps

// The bench sees only the ports of mdll_ctrl, so it runs unchanged on the RTL and on the
// synthesised and routed netlists.
module mdll_ctrl_tb;

  localparam real Period         = 4.0;
  localparam int  Window         = 8;
  localparam int  WindowCycles   = 11;
  localparam int  SkipWindows    = 2;
  localparam int  DivResetCycles = 4;
  localparam int  PresetCycles   = 2;
  localparam int  WakeIgnore     = 20;
  localparam int  StepIgnore     = 5;
  localparam int  MaxDecisions   = 32;
  localparam int  SearchCycles   = 60 * WindowCycles;
  localparam int  WatchdogCycles = 600000;

  localparam logic [2:0] AddrDivide   = 3'd0;
  localparam logic [2:0] AddrMode     = 3'd1;
  localparam logic [2:0] AddrPreset   = 3'd2;
  localparam logic [2:0] AddrStandby  = 3'd3;
  localparam logic [2:0] AddrStatus   = 3'd4;
  localparam logic [2:0] AddrCode     = 3'd5;
  localparam logic [2:0] AddrFraction = 3'd6;

  logic       clk = 1'b0;
  logic       running = 1'b1;
  logic       rst_n = 1'b1;
  logic       sub;
  logic       bypass;
  logic       div_clr = 1'b0;
  logic       reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic [7:0] code;
  logic [4:0] n;
  logic       cp_en, preset, inj_en, cmp_clr, div_rst, pfd_rst, lock, lol, fail, standby;

  mdll_ctrl dut (
    .clk, .rst_n, .sub, .bypass, .div_clr, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .code, .n, .cp_en, .preset, .inj_en, .cmp_clr, .div_rst, .pfd_rst, .lock, .lol, .fail, .standby
  );

  // clock stops at the end so that vvp runs out of events and exits
  always #(Period / 2) if (running) clk = ~clk;

  int cycle = 0;
  always @(posedge clk) cycle <= cycle + 1;

  int passed = 0;
  int failed = 0;

  // a hung sequence fails the run instead of stopping it
  always @(posedge clk)
    if (cycle > WatchdogCycles) begin
      $display("watchdog: no end after %0d cycles", cycle);
      $display("%0d passed, %0d failed", passed, failed + 1);
      running = 1'b0;
      $stop(0);
    end

  // divider
  // clr follows the first fb about one reference cycle after the ring starts, and then pulses
  // once a cycle, asynchronous to clk.
  int ring_cycles = 0;
  logic divider_on = 1'b1;

  always @(posedge clk)
    ring_cycles <= inj_en === 1'b1 && div_rst === 1'b0 && divider_on ? ring_cycles + 1 : 0;

  int first_clr;
  always @(posedge div_clr) if (first_clr == 0) first_clr = cycle;

  always @(posedge clk)
    if (ring_cycles >= 1) begin
      #1.37 div_clr = 1'b1;
      #0.05 div_clr = 1'b0;
    end

  // comparator model
  // The ring is fast (sub) when the band code is above the target, and a window with the code
  // inside the dead band gives bypass. With the pump running, bypass covers the capture range.
  // The levels are valid only at the end of the Window-th integration cycle, and the model
  // drives the opposite levels at every other time, so a decision sampled at any other edge
  // goes wrong.
  real  target;
  real  ramp;
  real  dead_band;
  real  capture;
  logic model_on;
  logic forced_sub;
  int   integrated;
  logic true_sub, true_bypass;

  always @* begin
    if (cp_en === 1'b1) begin
      true_bypass = (code - target <= capture) && (target - code <= capture);
    end else begin
      true_bypass = (code - target < dead_band / 2.0) && (target - code < dead_band / 2.0);
    end
    true_sub = !true_bypass && code > target;
  end

  always @(negedge clk) begin
    integrated = cmp_clr === 1'b0 ? integrated + 1 : 0;
    if (!model_on) begin
      sub    = forced_sub;
      bypass = 1'b0;
    end else if (integrated == Window) begin
      sub    = true_sub;
      bypass = true_bypass;
    end else begin
      sub    = !true_sub;
      bypass = !true_bypass;
    end
  end

  // decisions, one for each rising edge of cmp_clr, with the level the logic sampled
  int   windows_seen;
  logic sampled_sub, sampled_bypass;
  logic decided_sub [$];
  logic decided_bypass [$];

  always @(posedge clk)
    if (model_on && integrated == Window) begin
      sampled_sub    <= sub;
      sampled_bypass <= bypass;
    end

  always @(posedge cmp_clr)
    if (div_rst === 1'b0) begin
      windows_seen++;
      decided_sub.push_back(sampled_sub);
      decided_bypass.push_back(sampled_bypass);
      target = target + ramp;
    end

  // code moves, each with the cycle it landed on
  int code_moves;
  int last_move_cycle;
  logic [7:0] previous_code;
  logic move_off_clear = 1'b0;

  always @(posedge clk) begin
    #0.5;
    if (code !== previous_code) begin
      code_moves++;
      last_move_cycle = cycle;
      if (cmp_clr !== 1'b1) move_off_clear = 1'b1;
    end
    previous_code = code;
  end

  // unknown outputs after the first reset
  logic reset_seen = 1'b0;
  logic unknown_seen = 1'b0;

  function automatic logic any_unknown();
    return ^{reg_rdata, code, n, cp_en, preset, inj_en, cmp_clr, div_rst, pfd_rst, lock, lol, fail,
             standby} === 1'bx;
  endfunction

  always @(negedge clk)
    if (reset_seen && any_unknown()) begin
      if (!unknown_seen)
        $display("  unknown output at cycle %0d: rdata %b code %b n %b, %b%b%b%b%b%b%b%b%b%b", cycle,
                 reg_rdata, code, n, cp_en, preset, inj_en, cmp_clr, div_rst, pfd_rst, lock, lol, fail,
                 standby);
      unknown_seen = 1'b1;
    end

  task automatic report(input string name, input logic ok);
    $display("case %s: %s", name, ok === 1'b1 ? "pass" : "fail");
    if (ok === 1'b1) passed++;
    else             failed++;
  endtask

  // register bus, driven between clock edges
  task automatic write_register(input logic [2:0] addr, input logic [7:0] data);
    if (clk) @(negedge clk);
    reg_we = 1'b1;
    reg_addr = addr;
    reg_wdata = data;
    @(negedge clk);
    reg_we = 1'b0;
    reg_addr = AddrStatus;
  endtask

  task automatic read_register(input logic [2:0] addr, output logic [7:0] data);
    @(negedge clk);
    reg_addr = addr;
    #0.1 data = reg_rdata;
    reg_addr = AddrStatus;
  endtask

  task automatic apply_reset();
    @(negedge clk);
    rst_n = 1'b0;
    reset_seen = 1'b1;
    reg_we = 1'b0;
    reg_addr = AddrStatus;
    reg_wdata = 8'h00;
    repeat (2) @(negedge clk);
    windows_seen = 0;
    decided_sub.delete();
    decided_bypass.delete();
    code_moves = 0;
    move_off_clear = 1'b0;
    previous_code = code;
    rst_n = 1'b1;
  endtask

  // waits a bounded number of cycles for a level
  `define wait_for(signal, level, limit, seen) \
    seen = 1'b0; \
    for (int k = 0; k < (limit) && !seen; k++) begin \
      @(negedge clk); \
      seen = (signal) === (level); \
    end

  // search from reset
  // The search has ended when the pump is enabled or fail is set. Decisions are the windows
  // after the skipped ones, up to the one that ended the search.
  logic       search_done;
  logic       search_failed;
  int         decisions;
  int         reversals;
  int         freeze_cycle;
  int         pump_cycle;
  logic       last_sub;
  logic [7:0] final_code;
  logic [7:0] fraction;

  task automatic run_search(input real search_target, input real search_ramp, input real search_dead_band);
    int k;
    logic have_sub;
    logic previous_sub;

    target = search_target;
    ramp = search_ramp;
    dead_band = search_dead_band;
    capture = 1.0;
    model_on = 1'b1;
    apply_reset();

    search_done = 1'b0;
    search_failed = 1'b0;
    for (k = 0; k < SearchCycles && !search_done && !search_failed; k++) begin
      @(negedge clk);
      search_done = cp_en === 1'b1;
      search_failed = fail === 1'b1;
    end
    pump_cycle = cycle;
    decisions = windows_seen - SkipWindows;

    reversals = 0;
    have_sub = 1'b0;
    previous_sub = 1'b0;
    last_sub = 1'bx;
    for (k = SkipWindows; k < decided_sub.size(); k++)
      if (!decided_bypass[k]) begin
        if (have_sub && decided_sub[k] != previous_sub) reversals++;
        previous_sub = decided_sub[k];
        have_sub = 1'b1;
        last_sub = decided_sub[k];
      end
    final_code = code;
    read_register(AddrFraction, fraction);
  endtask

  // every output held after the end of a search
  task automatic check_frozen(input int cycles, output logic ok);
    logic [7:0] held;
    held = code;
    ok = 1'b1;
    repeat (cycles) begin
      @(negedge clk);
      if (code !== held) ok = 1'b0;
      if (search_done && (cp_en !== 1'b1 || preset !== 1'b0 || fail !== 1'b0)) ok = 1'b0;
      if (search_failed && (cp_en !== 1'b0 || preset !== 1'b1 || fail !== 1'b1 || lock !== 1'b0))
        ok = 1'b0;
    end
  endtask

  logic [7:0] out_of_range [6] = '{8'd0, 8'd7, 8'd17, 8'd24, 8'd31, 8'd255};
  logic ok;
  logic seen;
  logic frozen;
  logic [7:0] data;
  int worst_decisions;
  int t;
  int wake_cycle;
  int pfd_release;
  logic [7:0] locked_code;

  initial begin
    model_on = 1'b0;
    forced_sub = 1'bx;
    reg_we = 1'bx;
    // the read port is combinational, so its address is the one input kept known
    reg_addr = AddrStatus;
    reg_wdata = 8'hxx;
    target = 0.0;
    ramp = 0.0;
    dead_band = 1.0;
    capture = 1.0;
    integrated = 0;

    // reset with unknown inputs, checked right after the asynchronous assertion
    repeat (3) @(posedge clk);
    #1.3 rst_n = 1'b0;
    reset_seen = 1'b1;
    #0.1;
    ok = !any_unknown();
    ok &= code == 8'h80 && n == 5'd16 && div_rst && pfd_rst && inj_en && preset && !cp_en && cmp_clr &&
          !lock && !lol && !fail && !standby;
    repeat (3) @(negedge clk)
      if (any_unknown()) ok = 1'b0;
    forced_sub = 1'b0;
    reg_we = 1'b0;
    reg_addr = AddrStatus;
    reg_wdata = 8'h00;
    rst_n = 1'b1;
    t = cycle;
    while (div_rst && cycle - t < 20) @(negedge clk);
    ok &= cycle - t == DivResetCycles && inj_en && preset && !cp_en && !pfd_rst;
    repeat (3 * WindowCycles) @(negedge clk)
      if (any_unknown()) ok = 1'b0;
    report("reset", ok && !unknown_seen);

    // register block
    apply_reset();
    ok = 1'b1;
    read_register(AddrDivide, data);   ok &= data == 8'd16;
    read_register(AddrMode, data);     ok &= data == 8'h02;
    read_register(AddrPreset, data);   ok &= data == 8'h80;
    read_register(AddrStandby, data);  ok &= data == 8'h00;
    read_register(AddrStatus, data);   ok &= data == 8'h00;
    read_register(AddrCode, data);     ok &= data == 8'h80;
    read_register(AddrFraction, data); ok &= data == 8'h00;
    for (int value = 8; value <= 16; value++) begin
      write_register(AddrDivide, 8'(value));
      ok &= n == 5'(value);
      read_register(AddrDivide, data);
      ok &= data == 8'(value);
    end
    read_register(AddrStatus, data);
    ok &= data[3] == 1'b0;
    write_register(AddrDivide, 8'd12);
    foreach (out_of_range[i]) begin
      write_register(AddrDivide, out_of_range[i]);
      ok &= n == 5'd12;
      read_register(AddrStatus, data);
      ok &= data[3] == 1'b1;
      write_register(AddrStatus, 8'h08);
      read_register(AddrStatus, data);
      ok &= data[3] == 1'b0;
    end
    write_register(AddrPreset, 8'h5a);
    read_register(AddrPreset, data);   ok &= data == 8'h5a;
    write_register(AddrCode, 8'h12);
    read_register(AddrCode, data);     ok &= data == code;
    report("registers", ok);

    // window timing: one clear cycle, Window cycles of integration and two of synchronisation,
    // and every code move on an edge that raises cmp_clr
    target = 40.0;
    ramp = 0.0;
    dead_band = 1.0;
    model_on = 1'b1;
    apply_reset();
    ok = 1'b1;
    @(negedge div_rst);
    for (int w = 0; w < 6; w++) begin
      @(negedge clk);
      if (cmp_clr !== 1'b1) ok = 1'b0;
      repeat (WindowCycles - 1) begin
        @(negedge clk);
        if (cmp_clr !== 1'b0) ok = 1'b0;
      end
    end
    report("window_timing", ok && !move_off_clear && code_moves >= 3);

    // middle band, then lock with the pump
    run_search(100.0, 0.0, 1.0);
    ok = search_done && !search_failed && final_code == 8'd100 && decisions <= MaxDecisions;
    ok &= last_move_cycle < pump_cycle && !move_off_clear;
    `wait_for(lock, 1'b1, WakeIgnore + 5 * WindowCycles, seen);
    ok &= seen && cycle - pump_cycle > WakeIgnore + 4 * WindowCycles - 2 && !lol;
    check_frozen(100, frozen);
    report("middle", ok && frozen && lock);

    // top band
    run_search(250.0, 0.0, 1.0);
    check_frozen(50, frozen);
    report("top_band", search_done && final_code == 8'd250 && decisions <= MaxDecisions && frozen);

    // every band, ending on bypass
    ok = 1'b1;
    worst_decisions = 0;
    for (int b = 0; b < 256; b++) begin
      run_search(real'(b), 0.0, 1.0);
      if (!(search_done && !search_failed && final_code == 8'(b) && decisions <= MaxDecisions &&
            !move_off_clear && last_move_cycle < pump_cycle)) begin
        ok = 1'b0;
        $display("  target %0d: code %0d, %0d decisions, done %b, fail %b", b, final_code, decisions,
                 search_done, search_failed);
      end
      if (decisions > worst_decisions) worst_decisions = decisions;
    end
    $display("  every_band: at most %0d decisions", worst_decisions);
    report("every_band", ok);

    // every boundary between bands with no dead band, ending on seven reversals at the least step
    // The last move crosses the boundary in the direction of the last SUB, so the code and the
    // fraction are exact.
    ok = 1'b1;
    worst_decisions = 0;
    for (int b = 0; b < 255; b++) begin
      run_search(real'(b) + 0.5, 0.0, 0.0);
      if (!(search_done && !search_failed && reversals == 17 && decisions <= MaxDecisions &&
            (last_sub ? final_code == 8'(b) && fraction == 8'h0f
                      : final_code == 8'(b + 1) && fraction == 8'h00) &&
            !move_off_clear && last_move_cycle < pump_cycle)) begin
        ok = 1'b0;
        $display("  target %0d.5: code %0d fraction %0h, last sub %b, %0d reversals, %0d decisions",
                 b, final_code, fraction, last_sub, reversals, decisions);
      end
      if (decisions > worst_decisions) worst_decisions = decisions;
    end
    $display("  every_boundary: at most %0d decisions", worst_decisions);
    report("every_boundary", ok);

    // above range: saturates at the top and fails after two pushes there
    run_search(300.0, 0.0, 1.0);
    check_frozen(100, frozen);
    report("above_range", search_failed && !search_done && frozen && final_code == 8'hff &&
                          fraction == 8'h0f && decisions == 4);

    // below range
    run_search(-20.0, 0.0, 1.0);
    check_frozen(100, frozen);
    report("below_range", search_failed && !search_done && frozen && final_code == 8'h00 &&
                          fraction == 8'h00 && decisions == 4);

    // leaves the clamp and returns
    // The target is above the range for the first three decisions (at 0x800, 0xc00 and 0xfff),
    // drops into it for one and rises again. One push at 0xfff, a move down to 0xdff and back
    // up, and two more pushes end in fail at the eighth decision.
    target = 300.0;
    ramp = 0.0;
    dead_band = 1.0;
    capture = 1.0;
    model_on = 1'b1;
    apply_reset();
    wait (windows_seen == SkipWindows + 3);
    target = 100.0;
    wait (windows_seen == SkipWindows + 4);
    target = 300.0;
    `wait_for(fail, 1'b1, 10 * WindowCycles, seen);
    decisions = windows_seen - SkipWindows;
    read_register(AddrFraction, fraction);
    report("clamp_return", seen && decisions == 8 && code == 8'hff && fraction == 8'h0f && !cp_en);

    // a target drifting faster than the search can follow hits the window limit
    run_search(60.0, 1.0, 0.0);
    check_frozen(50, frozen);
    report("window_limit", search_failed && !search_done && frozen && decisions == 40 &&
                           final_code != 8'hff && final_code != 8'h00);

    // preset mode skips the search, and the pump waits one cycle after the preset state
    target = 165.0;
    ramp = 0.0;
    capture = 1.0;
    model_on = 1'b1;
    apply_reset();
    write_register(AddrPreset, 8'ha5);
    write_register(AddrMode, 8'h03);
    ok = div_rst === 1'b1;
    t = cycle;
    while (div_rst && cycle - t < 20) @(negedge clk);
    ok &= code == 8'ha5;
    t = cycle;
    while (preset && cycle - t < 20) @(negedge clk);
    ok &= cycle - t == PresetCycles + 1 && cp_en && !fail;
    read_register(AddrFraction, data);
    ok &= data == 8'h08;
    repeat (10 * WindowCycles) begin
      @(negedge clk);
      if (code !== 8'ha5 || preset !== 1'b0 || cp_en !== 1'b1) ok = 1'b0;
    end
    report("preset_mode", ok && lock);

    // loss of lock on a frequency jump, and band steps back into capture
    run_search(120.0, 0.0, 1.0);
    ok = search_done && final_code == 8'd120;
    `wait_for(lock, 1'b1, WakeIgnore + 6 * WindowCycles, seen);
    ok &= seen;
    target = 122.6;
    `wait_for(lock, 1'b0, 4 * WindowCycles, seen);
    ok &= seen && lol && code == 8'd121;
    read_register(AddrStatus, data);
    ok &= data[1:0] == 2'b10;
    `wait_for(lock, 1'b1, 20 * WindowCycles, seen);
    ok &= seen && code == 8'd122 && lol;
    write_register(AddrStatus, 8'h02);
    ok &= !lol && lock;
    report("loss_of_lock", ok);

    // band tracking under a drift of one band every 12 windows, down and then up
    run_search(150.0, 0.0, 1.0);
    ok = search_done && final_code == 8'd150;
    `wait_for(lock, 1'b1, WakeIgnore + 6 * WindowCycles, seen);
    ok &= seen;
    ramp = -1.0 / 12.0;
    repeat (12 * 5 * WindowCycles) @(negedge clk);
    ok &= target < 146.5 && code - target <= 2.0 && target - code <= 2.0;
    ramp = 1.0 / 12.0;
    repeat (12 * 10 * WindowCycles) @(negedge clk);
    ok &= target > 149.5 && code - target <= 2.0 && target - code <= 2.0 && !fail;
    ramp = 0.0;
    repeat (12 * WindowCycles) @(negedge clk);
    ok &= code - target <= 1.0 && target - code <= 1.0;
    report("band_tracking", ok);

    // band tracking switched off: the code stays and lock is lost
    write_register(AddrStatus, 8'h02);
    ok = !lol;
    write_register(AddrMode, 8'h00);
    locked_code = code;
    target = target + 3.0;
    repeat (10 * WindowCycles) @(negedge clk);
    report("tracking_off", ok && code == locked_code && !lock && lol);

    // standby and wake
    run_search(80.0, 0.0, 1.0);
    `wait_for(lock, 1'b1, WakeIgnore + 6 * WindowCycles, seen);
    ok = seen && code == 8'd80;
    // the divider is held in reset for a cycle before the ring stops
    write_register(AddrStandby, 8'h01);
    @(negedge clk);
    ok &= div_rst && pfd_rst && inj_en && !cp_en && !lock;
    @(negedge clk);
    ok &= standby && !inj_en && !cp_en && pfd_rst && div_rst && !preset && !lock && code == 8'd80;
    read_register(AddrStatus, data);
    ok &= data[4] == 1'b1;
    repeat (500) begin
      @(negedge clk);
      if (!(standby && !inj_en && !cp_en && pfd_rst && div_rst && !preset && code == 8'd80 && cmp_clr))
        ok = 1'b0;
    end

    // wake with the ring a band and a half slower than before standby, as after a change of 20 C
    target = 81.5;
    first_clr = 0;
    // and released a cycle after it starts again; the PFD waits for the first clr and the pump
    // for one more cycle
    write_register(AddrStandby, 8'h00);
    @(negedge clk);
    ok &= inj_en && div_rst && pfd_rst && !standby && !cp_en;
    @(negedge clk);
    wake_cycle = cycle;
    ok &= inj_en && !div_rst && pfd_rst && !standby && !cp_en && code == 8'd80;
    while (pfd_rst && cycle - wake_cycle < 20) @(negedge clk);
    pfd_release = cycle;
    ok &= !pfd_rst && !cp_en && first_clr != 0 && pfd_release - first_clr >= 1;
    while (!cp_en && cycle - wake_cycle < 20) @(negedge clk);
    ok &= cp_en && cycle - pfd_release == 1;
    while (cmp_clr && cycle - wake_cycle < 60) @(negedge clk);
    ok &= cycle - wake_cycle >= WakeIgnore;
    `wait_for(lock, 1'b1, WakeIgnore + 20 * WindowCycles, seen);
    ok &= seen && code == 8'd81;
    report("standby_wake", ok);

    // the divider does not restart: the PFD stays in reset and the pump off
    write_register(AddrStandby, 8'h01);
    divider_on = 1'b0;
    repeat (20) @(negedge clk);
    write_register(AddrStandby, 8'h00);
    repeat (100) @(negedge clk);
    ok = !cp_en && !lock && inj_en && pfd_rst;
    divider_on = 1'b1;
    `wait_for(cp_en, 1'b1, 10, seen);
    report("wake_waits_for_divider", ok && seen);

    // N written in range while running
    write_register(AddrDivide, 8'd8);
    ok = n == 5'd8;
    write_register(AddrDivide, 8'd16);
    report("divide_ratio", ok && n == 5'd16);

    report("no_unknown_outputs", !unknown_seen);

    $display("%0d passed, %0d failed", passed, failed);
    running = 1'b0;
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
