`timescale 1ns/1ps

// The bench sees only the ports of mdll_ctrl, so it runs unchanged on the RTL and on the
// synthesised and routed netlists.
module mdll_ctrl_tb;

  localparam real Period         = 4.0;
  localparam int  Window         = 8;
  localparam int  WindowCycles   = 11;
  localparam int  TrackWindow    = 6;
  localparam int  TrackCycles    = 9;
  localparam int  SkipWindows    = 2;
  localparam int  DivResetCycles = 4;
  localparam int  PresetCycles   = 2;
  localparam int  WakeIgnore     = 20;
  localparam int  WakeSkip       = 1;
  localparam int  WakeDecisions  = 4;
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
  logic [14:0] thermometer;
  logic [4:0] n;
  logic       cp_en, preset, inj_en, cmp_clr, div_rst, pfd_rst, lock, lol, fail, standby;

  mdll_ctrl dut (
    .clk, .rst_n, .sub, .bypass, .div_clr, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .code, .thermometer, .n, .cp_en, .preset, .inj_en, .cmp_clr, .div_rst, .pfd_rst, .lock, .lol, .fail, .standby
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
  // the first clr after the last decision of a window
  int clr_after_decision = 0;
  always @(posedge div_clr) begin
    if (first_clr == 0) first_clr = cycle;
    if (clr_after_decision < 0) clr_after_decision = cycle;
  end
  always @(posedge cmp_clr) clr_after_decision = -1;

  always @(posedge clk)
    if (ring_cycles >= 1) begin
      #1.37 div_clr = 1'b1;
      #0.05 div_clr = 1'b0;
    end

  // comparator model
  // The ring is fast (sub) when the band code is above the target, and a window with the code
  // inside the dead band gives bypass. With the pump running, bypass covers the capture range.
  // The levels are valid only at the end of the last integration cycle (Window cycles, or
  // TrackWindow with the pump running), and the model drives the opposite levels at every other
  // time, so a decision sampled at any other edge goes wrong.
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
    end else if (integrated == (cp_en === 1'b1 ? TrackWindow : Window)) begin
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
    if (model_on && integrated == (cp_en === 1'b1 ? TrackWindow : Window)) begin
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

  logic [7:0] moved_codes [$];

  always @(posedge clk) begin
    #0.5;
    if (code !== previous_code) begin
      code_moves++;
      last_move_cycle = cycle;
      moved_codes.push_back(code);
      if (cmp_clr !== 1'b1) move_off_clear = 1'b1;
    end
    previous_code = code;
  end

  // unknown outputs after the first reset
  logic reset_seen = 1'b0;
  logic unknown_seen = 1'b0;

  function automatic logic any_unknown();
    return ^{reg_rdata, code, thermometer, n, cp_en, preset, inj_en, cmp_clr, div_rst, pfd_rst, lock, lol, fail,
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

  // segment lines against the code, and the top nibbles they were checked on
  logic        thermometer_wrong = 1'b0;
  logic [15:0] nibbles_seen = '0;

  always @(negedge clk)
    if (reset_seen && !$isunknown(code)) begin
      nibbles_seen[code[7:4]] = 1'b1;
      if (thermometer !== 15'((16'd1 << code[7:4]) - 16'd1)) begin
        if (!thermometer_wrong)
          $display("  segment lines %b at cycle %0d for code %02h", thermometer, cycle, code);
        thermometer_wrong = 1'b1;
      end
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

  // cmp_clr high for exactly the first cycle of each of count windows of the given length
  task automatic check_windows(input int count, input int length, output logic ok);
    ok = 1'b1;
    for (int w = 0; w < count; w++) begin
      @(negedge clk);
      if (cmp_clr !== 1'b1) ok = 1'b0;
      repeat (length - 1) begin
        @(negedge clk);
        if (cmp_clr !== 1'b0) ok = 1'b0;
      end
    end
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

  // standby from lock (or the standby already entered), a new target while the ring is stopped,
  // and the wake
  // The divider is released a cycle after the ring restarts and the PFD once the first clr has
  // been seen. vctrl is held at vmid through the short search and until the pump starts. The
  // pump waits for a clr after the last decision (or after the PFD release in preset mode), and
  // SUB is not counted for WakeIgnore cycles after it starts.
  int wake_cycle;
  int pfd_release;
  int pump_cycle_wake;
  int wake_windows;
  logic [7:0] wake_start_code;

  task automatic standby_and_wake(input real wake_target, input logic expect_search, output logic ok);
    int t0;
    int windows_before;

    ok = 1'b1;
    if (standby !== 1'b1) begin
      write_register(AddrStandby, 8'h01);
      @(negedge clk);
      ok = div_rst && pfd_rst && inj_en && !cp_en && !lock;
      @(negedge clk);
    end
    ok &= standby && !inj_en && !cp_en && pfd_rst && div_rst && !preset && !lock;
    wake_start_code = code;
    repeat (50) begin
      @(negedge clk);
      if (!(standby && !inj_en && !cp_en && pfd_rst && div_rst && !preset && cmp_clr &&
            code == wake_start_code))
        ok = 1'b0;
    end

    target = wake_target;
    first_clr = 0;
    windows_before = windows_seen;
    moved_codes.delete();
    write_register(AddrStandby, 8'h00);
    @(negedge clk);
    ok &= inj_en && div_rst && pfd_rst && preset && !standby && !cp_en;
    @(negedge clk);
    wake_cycle = cycle;
    ok &= inj_en && !div_rst && pfd_rst && preset && !standby && !cp_en && code == wake_start_code;
    while (pfd_rst && cycle - wake_cycle < 20) @(negedge clk);
    pfd_release = cycle;
    ok &= !pfd_rst && !cp_en && preset && first_clr != 0 && pfd_release - first_clr >= 1;
    clr_after_decision = -1;

    t0 = cycle;
    while (!cp_en && cycle - t0 < (WakeSkip + WakeDecisions + 2) * WindowCycles) begin
      @(negedge clk);
      if (!cp_en && (preset !== 1'b1 || pfd_rst !== 1'b0)) ok = 1'b0;
    end
    pump_cycle_wake = cycle;
    wake_windows = windows_seen - windows_before;
    ok &= cp_en && !preset && !fail;
    ok &= clr_after_decision > 0 && pump_cycle_wake - clr_after_decision >= 2 &&
          pump_cycle_wake - clr_after_decision <= 4;
    if (expect_search)
      ok &= wake_windows == WakeSkip + WakeDecisions;
    else
      ok &= wake_windows == 0 && moved_codes.size() == 0;

    repeat (WakeIgnore) begin
      if (cmp_clr !== 1'b1 || cp_en !== 1'b1) ok = 1'b0;
      @(negedge clk);
    end
    if (!ok)
      $display("  wake to %0.1f from %0d: %0d windows, %0d moves, pump %0d cycles after the clr", wake_target,
               wake_start_code, wake_windows, moved_codes.size(), pump_cycle_wake - clr_after_decision);
  endtask

  // a wake from a standby taken with no code found: the divider reset of a cold start (from the
  // cycle after the wake), the search from the middle code, and its end
  task automatic wake_cold(input real wake_target, output logic ok);
    int t0;
    int windows_before;

    target = wake_target;
    windows_before = windows_seen;
    write_register(AddrStandby, 8'h00);
    @(negedge clk);
    ok = inj_en && div_rst && pfd_rst && preset && !standby && !cp_en && !fail && !lock;
    t0 = cycle;
    while (div_rst && cycle - t0 < 20) @(negedge clk);
    ok &= cycle - t0 == DivResetCycles && code == 8'h80 && inj_en && preset && !pfd_rst && !fail;

    search_done = 1'b0;
    search_failed = 1'b0;
    for (int k = 0; k < SearchCycles && !search_done && !search_failed; k++) begin
      @(negedge clk);
      search_done = cp_en === 1'b1;
      search_failed = fail === 1'b1;
    end
    decisions = windows_seen - windows_before - SkipWindows;
    final_code = code;
    ok &= decisions >= 1 && decisions <= MaxDecisions;
    if (!ok)
      $display("  cold wake to %0.1f: code %0d, %0d decisions, done %b, fail %b, %0d cycles of divider reset",
               wake_target, final_code, decisions, search_done, search_failed, cycle - t0);
  endtask

  // the codes after each move of the short search, the first in the top byte
  function automatic logic moves_are(input int count, input logic [31:0] expected);
    if (moved_codes.size() != count) return 1'b0;
    for (int i = 0; i < count; i++)
      if (moved_codes[i] !== expected[8 * (count - 1 - i) +: 8]) return 1'b0;
    return 1'b1;
  endfunction

  logic [7:0] out_of_range [6] = '{8'd0, 8'd7, 8'd17, 8'd24, 8'd31, 8'd255};
  logic ok;
  logic seen;
  logic frozen;
  logic [7:0] data;
  int worst_decisions;
  int t;
  logic [7:0] locked_code;
  logic [7:0] kept_code;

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
    check_windows(6, WindowCycles, ok);
    report("window_timing", ok && !move_off_clear && code_moves >= 3);

    // middle band, then lock with the pump
    run_search(100.0, 0.0, 1.0);
    ok = search_done && !search_failed && final_code == 8'd100 && decisions <= MaxDecisions;
    ok &= last_move_cycle < pump_cycle && !move_off_clear;
    `wait_for(lock, 1'b1, WakeIgnore + 5 * WindowCycles, seen);
    ok &= seen && cycle - pump_cycle > WakeIgnore + 4 * TrackCycles - 2 && !lol;
    check_frozen(100, frozen);
    report("middle", ok && frozen && lock);

    // windows in lock: one clear cycle, TrackWindow cycles of integration and two of
    // synchronisation
    @(posedge cmp_clr);
    check_windows(4, TrackCycles, ok);
    report("track_window_timing", ok && lock && cp_en);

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

    // loss of lock on a frequency jump: one band step, and since the pump cannot follow it, the
    // short search from the stepped code with vctrl preset, starting at 16 bands (121 to 137,
    // 129, 125 and 123)
    run_search(120.0, 0.0, 1.0);
    ok = search_done && final_code == 8'd120;
    `wait_for(lock, 1'b1, WakeIgnore + 6 * WindowCycles, seen);
    ok &= seen;
    target = 122.6;
    `wait_for(lock, 1'b0, 4 * TrackCycles, seen);
    ok &= seen && lol && code == 8'd121;
    read_register(AddrStatus, data);
    ok &= data[1:0] == 2'b10;
    moved_codes.delete();
    `wait_for(preset, 1'b1, 4 * TrackCycles, seen);
    ok &= seen && !cp_en && code == 8'd121;
    `wait_for(lock, 1'b1, 20 * WindowCycles, seen);
    ok &= seen && moves_are(4, {8'd137, 8'd129, 8'd125, 8'd123}) && lol;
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

    // standby and wake, the ring a band and a half slower after the wake
    // The short search moves by 8, 4, 2 and 1 bands and ends within one band of the target.
    run_search(80.0, 0.0, 1.0);
    `wait_for(lock, 1'b1, WakeIgnore + 6 * WindowCycles, seen);
    ok = seen && code == 8'd80;
    read_register(AddrStatus, data);
    standby_and_wake(81.5, 1'b1, frozen);
    ok &= frozen && moves_are(4, {8'd88, 8'd84, 8'd82, 8'd81});
    `wait_for(lock, 1'b1, 6 * WindowCycles, seen);
    ok &= seen && code == 8'd81 && !lol;
    report("standby_wake", ok);

    // the widest drift the short search covers, up and down
    // Down, the code meets the dead band at its second move, so the last two decisions bypass.
    run_search(100.0, 0.0, 1.0);
    `wait_for(lock, 1'b1, WakeIgnore + 6 * WindowCycles, seen);
    standby_and_wake(114.6, 1'b1, frozen);
    ok = seen && frozen && moves_are(4, {8'd108, 8'd112, 8'd114, 8'd115});
    `wait_for(lock, 1'b1, 6 * WindowCycles, seen);
    ok &= seen && code == 8'd115;
    standby_and_wake(103.2, 1'b1, frozen);
    ok &= frozen && moves_are(2, {8'd107, 8'd103});
    `wait_for(lock, 1'b1, 6 * WindowCycles, seen);
    report("wake_wide_drift", ok && seen && code == 8'd103);

    // a wake whose target lies past the top of the range saturates at its first move, pushes the
    // clamp at its second and third decisions and fails there with the code frozen
    run_search(251.0, 0.0, 1.0);
    `wait_for(lock, 1'b1, WakeIgnore + 6 * WindowCycles, seen);
    ok = seen && code == 8'd251;
    write_register(AddrStandby, 8'h01);
    repeat (20) @(negedge clk);
    target = 262.0;
    moved_codes.delete();
    t = windows_seen;
    write_register(AddrStandby, 8'h00);
    `wait_for(fail, 1'b1, (WakeSkip + WakeDecisions + 2) * WindowCycles, seen);
    ok &= seen && windows_seen - t == WakeSkip + 3 && moves_are(1, {8'd255});
    repeat (100) begin
      @(negedge clk);
      if (!(fail && !lock && !cp_en && preset && !pfd_rst && inj_en && cmp_clr && code == 8'd255)) ok = 1'b0;
    end
    read_register(AddrFraction, data);
    report("wake_at_clamp", ok && data == 8'h0f && moved_codes.size() == 1);

    // the same past the bottom of the range
    run_search(3.0, 0.0, 1.0);
    `wait_for(lock, 1'b1, WakeIgnore + 6 * WindowCycles, seen);
    ok = seen && code == 8'd3;
    write_register(AddrStandby, 8'h01);
    repeat (20) @(negedge clk);
    target = -10.0;
    moved_codes.delete();
    t = windows_seen;
    write_register(AddrStandby, 8'h00);
    `wait_for(fail, 1'b1, (WakeSkip + WakeDecisions + 2) * WindowCycles, seen);
    ok &= seen && windows_seen - t == WakeSkip + 3 && moves_are(1, {8'd0});
    repeat (100) begin
      @(negedge clk);
      if (!(fail && !lock && !cp_en && preset && code == 8'd0)) ok = 1'b0;
    end
    read_register(AddrFraction, data);
    report("wake_at_bottom_clamp", ok && data == 8'h00 && moved_codes.size() == 1);

    // band steps in lock that reach the top clamp, then a recentre search that pushes it twice
    run_search(253.0, 0.0, 1.0);
    `wait_for(lock, 1'b1, WakeIgnore + 6 * WindowCycles, seen);
    ok = seen && code == 8'd253;
    target = 270.0;
    `wait_for(fail, 1'b1, 40 * WindowCycles, seen);
    ok &= seen && code == 8'd255;
    repeat (100) begin
      @(negedge clk);
      if (!(fail && !lock && !cp_en && preset && code == 8'd255)) ok = 1'b0;
    end
    report("recentre_at_clamp", ok);

    // standby requested during the short search stops it, and the next wake starts it again
    run_search(60.0, 0.0, 1.0);
    `wait_for(lock, 1'b1, WakeIgnore + 6 * WindowCycles, seen);
    ok = seen;
    write_register(AddrStandby, 8'h01);
    repeat (20) @(negedge clk);
    target = 66.2;
    write_register(AddrStandby, 8'h00);
    wait (code == 8'd68);
    @(negedge clk);
    write_register(AddrStandby, 8'h01);
    repeat (2) @(negedge clk);
    ok &= standby && !inj_en && !cp_en && !preset && code == 8'd68;
    standby_and_wake(66.2, 1'b1, frozen);
    ok &= frozen && moves_are(3, {8'd60, 8'd64, 8'd66});
    `wait_for(lock, 1'b1, 6 * WindowCycles, seen);
    report("standby_during_search", ok && seen && code == 8'd66);

    // standby requested during the cold search: the ring stops within two cycles with the code
    // kept, and the wake starts the search again from reset
    target = 100.0;
    ramp = 0.0;
    dead_band = 1.0;
    capture = 1.0;
    model_on = 1'b1;
    apply_reset();
    wait (windows_seen == SkipWindows + 2);
    @(negedge clk);
    kept_code = code;
    write_register(AddrStandby, 8'h01);
    repeat (2) @(negedge clk);
    ok = standby && !inj_en && !cp_en && pfd_rst && div_rst && !preset && !fail && !lock &&
         code == kept_code && kept_code != 8'h80;
    repeat (200) begin
      @(negedge clk);
      if (!(standby && !inj_en && code == kept_code)) ok = 1'b0;
    end
    wake_cold(100.0, frozen);
    report("standby_in_cold_search", ok && frozen && final_code == 8'd100 && search_done && !search_failed);

    // standby in fail: fail stays set with the ring stopped, and the wake searches again from reset
    run_search(300.0, 0.0, 1.0);
    ok = search_failed && final_code == 8'hff;
    write_register(AddrStandby, 8'h01);
    repeat (2) @(negedge clk);
    ok &= standby && !inj_en && !cp_en && pfd_rst && div_rst && !preset && fail && !lock && code == 8'hff;
    repeat (200) begin
      @(negedge clk);
      if (!(standby && !inj_en && fail && code == 8'hff)) ok = 1'b0;
    end
    wake_cold(140.0, frozen);
    report("standby_in_fail", ok && frozen && final_code == 8'd140 && search_done && !search_failed);

    // a wake after a short search that failed also searches from reset
    run_search(251.0, 0.0, 1.0);
    `wait_for(lock, 1'b1, WakeIgnore + 6 * WindowCycles, seen);
    write_register(AddrStandby, 8'h01);
    repeat (20) @(negedge clk);
    target = 262.0;
    write_register(AddrStandby, 8'h00);
    `wait_for(fail, 1'b1, (WakeSkip + WakeDecisions + 2) * WindowCycles, seen);
    ok = seen;
    write_register(AddrStandby, 8'h01);
    repeat (2) @(negedge clk);
    ok &= standby && fail && code == 8'hff;
    wake_cold(200.0, frozen);
    report("wake_after_short_fail", ok && frozen && final_code == 8'd200 && search_done);

    // preset mode keeps its code on a wake, with vctrl preset until the pump starts
    target = 165.0;
    ramp = 0.0;
    capture = 1.0;
    model_on = 1'b1;
    apply_reset();
    write_register(AddrPreset, 8'ha5);
    write_register(AddrMode, 8'h03);
    `wait_for(lock, 1'b1, WakeIgnore + 10 * WindowCycles, seen);
    ok = seen;
    standby_and_wake(165.0, 1'b0, frozen);
    ok &= frozen;
    `wait_for(lock, 1'b1, 6 * WindowCycles, seen);
    write_register(AddrMode, 8'h02);
    report("wake_preset_mode", ok && seen && code == 8'ha5);

    // the divider does not restart: the PFD stays in reset, vctrl at vmid and the pump off
    run_search(80.0, 0.0, 1.0);
    `wait_for(lock, 1'b1, WakeIgnore + 6 * WindowCycles, seen);
    write_register(AddrStandby, 8'h01);
    divider_on = 1'b0;
    repeat (20) @(negedge clk);
    write_register(AddrStandby, 8'h00);
    repeat (100) @(negedge clk);
    ok = seen && !cp_en && !lock && inj_en && pfd_rst && preset && cmp_clr;
    divider_on = 1'b1;
    `wait_for(cp_en, 1'b1, (WakeSkip + WakeDecisions + 1) * WindowCycles + 10, seen);
    report("wake_waits_for_divider", ok && seen);

    // N written in range while running
    write_register(AddrDivide, 8'd8);
    ok = n == 5'd8;
    write_register(AddrDivide, 8'd16);
    report("divide_ratio", ok && n == 5'd16);

    report("thermometer_lines", !thermometer_wrong && nibbles_seen == 16'hffff);
    report("no_unknown_outputs", !unknown_seen);

    $display("%0d passed, %0d failed", passed, failed);
    running = 1'b0;
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
