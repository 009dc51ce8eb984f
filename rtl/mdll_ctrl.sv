module mdll_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sub,
  input  logic        bypass,
  input  logic        div_clr,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,
  output logic [7:0]  code,
  output logic [14:0] thermometer,
  output logic [4:0]  n,
  output logic        cp_en,
  output logic        preset,
  output logic        inj_en,
  output logic        cmp_clr,
  output logic        div_rst,
  output logic        pfd_rst,
  output logic        lock,
  output logic        lol,
  output logic        fail,
  output logic        standby
);

  localparam int DivResetCycles = 4;
  localparam int PresetCycles   = 2;
  localparam int Window         = 8;
  localparam int TrackWindow    = 6;
  localparam int SyncCycles     = 2;
  localparam int WindowEnd      = Window + SyncCycles;
  localparam int TrackWindowEnd = TrackWindow + SyncCycles;
  localparam int SkipWindows    = 2;
  localparam int WakeSkip       = 1;
  localparam int MaxWindows     = 40;
  localparam int MaxReversals   = 7;
  localparam int MaxBypass      = 4;
  localparam int MaxClampPushes = 2;
  localparam int LockWindows    = 4;
  localparam int PumpIgnore     = 20;
  localparam int StepIgnore     = 5;

  localparam logic [11:0] StartWord    = 12'h800;
  localparam logic [10:0] StartStep    = 11'h400;
  localparam logic [10:0] WakeStep     = 11'h080;
  localparam logic [10:0] RecentreStep = 11'h100;
  localparam logic [11:0] Band         = 12'h010;

  localparam logic [2:0] AddrDivide   = 3'd0;
  localparam logic [2:0] AddrMode     = 3'd1;
  localparam logic [2:0] AddrPreset   = 3'd2;
  localparam logic [2:0] AddrStandby  = 3'd3;
  localparam logic [2:0] AddrStatus   = 3'd4;
  localparam logic [2:0] AddrCode     = 3'd5;
  localparam logic [2:0] AddrFraction = 3'd6;

  typedef enum logic [3:0] {
    StateReset,
    StatePreset,
    StateSearch,
    StateSettle,
    StateTrack,
    StateHalt,
    StateStandby,
    StateRestart,
    StateWake,
    StateRelock,
    StateRelease,
    StateArm,
    StateFail,
    StateRecentre
  } state_t;

  state_t      state;
  state_t      next_state;
  logic [1:0]  hold;
  logic [3:0]  phase;
  logic [1:0]  skip;
  logic [4:0]  ignore;

  // registers
  logic [4:0]  divide;
  logic        mode_preset;
  logic        mode_track;
  logic [7:0]  preset_code;
  logic        standby_request;
  logic        refused;

  // comparator and divider inputs
  logic        sub_meta, sub_sync;
  logic        bypass_meta, bypass_sync;
  logic        clr_toggle;
  logic        clr_meta, clr_sync, clr_last;
  logic        divider_seen;

  // search
  logic [11:0] word;
  logic [3:0]  fraction;
  logic [10:0] step;
  logic        last_sub;
  logic        have_sub;
  logic [5:0]  windows;
  logic [2:0]  reversals;
  logic [2:0]  bypasses;
  logic [1:0]  clamp_pushes;
  logic        found;

  // tracking
  logic        fired;
  logic        fired_sub;
  logic        stepped;
  logic [1:0]  bypass_run;

  logic        window_run;
  logic        window_end;
  logic        decide;
  logic        relock_decide;
  logic        relock_done;
  logic        relock_give_up;
  logic        track_decide;
  logic        reversal;
  logic        least_step;
  logic [10:0] next_step;
  logic [10:0] move_step;
  logic [12:0] raised;
  logic [12:0] lowered;
  logic [11:0] next_word;
  logic        pushes_clamp;
  logic        settle;
  logic        give_up;
  logic        persists;
  logic        band_step;
  logic        recentre;
  logic [12:0] band_raised;
  logic [12:0] band_lowered;

  assign code     = word[11:4];
  assign fraction = word[3:0];
  assign n        = divide;

  // DAC segment lines
  // Segment k + 1 of the top four bits is on when code[7:4] > k. The lines follow the code
  // register and are static between decisions.
  for (genvar k = 0; k < 15; k++) begin : segment
    assign thermometer[k] = code[7:4] > 4'(k);
  end

  // two-flop synchronisers
  // sub and bypass come from the comparator's Schmitt latches and the divider's clr from the
  // ring, none of them timed to clk.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {sub_sync, sub_meta, bypass_sync, bypass_meta} <= '0;
    else        {sub_sync, sub_meta, bypass_sync, bypass_meta} <= {sub_meta, sub, bypass_meta, bypass};

  // clr pulses once a reference cycle while the divider counts ring edges, and it follows fb.
  // A toggle carries it across, so no pulse is lost however narrow it is.
  always_ff @(posedge div_clr or negedge rst_n)
    if (!rst_n) clr_toggle <= 1'b0;
    else        clr_toggle <= ~clr_toggle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {clr_last, clr_sync, clr_meta} <= '0;
    else        {clr_last, clr_sync, clr_meta} <= {clr_sync, clr_meta, clr_toggle};

  assign divider_seen = clr_sync != clr_last;

  // register block
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      divide          <= 5'd16;
      mode_preset     <= 1'b0;
      mode_track      <= 1'b1;
      preset_code     <= 8'h80;
      standby_request <= 1'b0;
      refused         <= 1'b0;
    end else if (reg_we)
      case (reg_addr)
        AddrDivide:
          if (reg_wdata >= 8'd8 && reg_wdata <= 8'd16) divide <= reg_wdata[4:0];
          else                                          refused <= 1'b1;
        AddrMode:    {mode_track, mode_preset} <= reg_wdata[1:0];
        AddrPreset:  preset_code <= reg_wdata;
        AddrStandby: standby_request <= reg_wdata[0];
        AddrStatus:  if (reg_wdata[3]) refused <= 1'b0;
        default: ;
      endcase

  always_comb
    case (reg_addr)
      AddrDivide:   reg_rdata = {3'b000, divide};
      AddrMode:     reg_rdata = {6'b0, mode_track, mode_preset};
      AddrPreset:   reg_rdata = preset_code;
      AddrStandby:  reg_rdata = {7'b0, standby_request};
      AddrStatus:   reg_rdata = {3'b000, standby, refused, fail, lol, lock};
      AddrCode:     reg_rdata = code;
      AddrFraction: reg_rdata = {4'b0000, fraction};
      default:      reg_rdata = 8'h00;
    endcase

  // decision windows
  // One cycle of cmp_clr, Window cycles of integration, then SyncCycles while the comparator's
  // last level passes the synchronisers. The decision is taken on the edge that raises cmp_clr
  // again, so the new code is in place for the whole of the next window.
  // In lock the comparator integrates for TrackWindow cycles only. Its offset against the
  // pump's balance point then counts for less against the trip levels, so a trip needs an error
  // that the pump no longer holds.
  assign window_run    = (state == StateSearch || state == StateRelock || state == StateTrack) &&
                         !standby_request && ignore == 5'd0;
  assign window_end    = phase == (state == StateTrack ? 4'(TrackWindowEnd) : 4'(WindowEnd));
  assign decide        = state == StateSearch && window_run && window_end && skip == 2'd0;
  assign relock_decide = state == StateRelock && window_run && window_end && skip == 2'd0;
  assign relock_done   = relock_decide && step == 11'(Band);
  assign track_decide  = state == StateTrack && window_run && window_end;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase   <= '0;
      cmp_clr <= 1'b1;
      skip    <= 2'(SkipWindows);
    end else if (state == StateReset) begin
      phase   <= '0;
      cmp_clr <= 1'b1;
      skip    <= 2'(SkipWindows);
    end else if (state == StateRestart || state == StateRecentre) begin
      phase   <= '0;
      cmp_clr <= 1'b1;
      skip    <= 2'(WakeSkip);
    end else if (window_run) begin
      phase   <= window_end ? '0 : phase + 4'd1;
      cmp_clr <= window_end;
      if (window_end && skip != 2'd0)
        skip <= skip - 2'd1;
    end else begin
      phase   <= '0;
      cmp_clr <= 1'b1;
    end

  // search step
  assign reversal   = have_sub && sub_sync != last_sub;
  assign least_step = step == 11'd1;
  assign next_step  = reversal && !least_step ? step >> 1 : step;

  // saturating update
  // The short search after a wake moves by its present step and halves it at every decision.
  assign move_step = state == StateRelock ? step : next_step;
  assign raised    = {1'b0, word} + {2'b00, move_step};
  assign lowered   = {1'b0, word} - {2'b00, move_step};
  assign next_word = sub_sync ? (lowered[12] ? 12'h000 : lowered[11:0])
                              : (raised[12]  ? 12'hfff : raised[11:0]);

  assign pushes_clamp = sub_sync ? word == 12'h000 : word == 12'hfff;

  // freeze and fail rules
  assign settle  = bypass_sync ? bypasses == 3'(MaxBypass - 1)
                               : reversal && least_step && reversals == 3'(MaxReversals - 1);
  assign give_up = !settle &&
                   ((!bypass_sync && pushes_clamp && clamp_pushes == 2'(MaxClampPushes - 1)) ||
                    windows == 6'(MaxWindows - 1));

  // A short or recentre search that pushes a clamp twice has a target beyond the DAC's end, and
  // the recentre that would follow its band steps in lock would repeat it without end.
  assign relock_give_up = relock_decide && !bypass_sync && pushes_clamp &&
                          clamp_pushes == 2'(MaxClampPushes - 1);

  // band tracking
  // A band step that the pump cannot follow is met by a further persistent decision before any
  // BYPASS window. vctrl is then at a rail, where the pump has little current left, so the
  // logic presets it and runs the short search from the present code. That search starts at 16
  // bands, because a change in operation (a new N or a supply step) is not bounded as the drift
  // in standby is.
  assign persists     = !bypass_sync && fired && sub_sync == fired_sub;
  assign band_step    = track_decide && persists && mode_track && !stepped;
  assign recentre     = track_decide && persists && mode_track && stepped;
  assign band_raised  = {1'b0, word} + {1'b0, Band};
  assign band_lowered = {1'b0, word} - {1'b0, Band};

  // sequencer
  // A standby request is taken in every state. A wake returns to the short search only when the
  // kept code was found by a search that froze (or loaded in preset mode), and otherwise starts
  // again from reset.
  always_comb begin
    next_state = state;
    case (state)
      StateReset:
        if (hold == 2'(DivResetCycles - 1) && mode_preset) next_state = StatePreset;
        else if (hold == 2'(DivResetCycles - 1))           next_state = StateSearch;
      StatePreset:
        if (hold == 2'(PresetCycles - 1)) next_state = StateSettle;
      StateSearch:
        if (decide && settle)       next_state = StateSettle;
        else if (decide && give_up) next_state = StateFail;
      StateSettle:
        next_state = StateTrack;
      StateTrack:
        if (recentre) next_state = StateRecentre;
      StateRecentre:
        next_state = StateRelock;
      StateHalt:
        next_state = StateStandby;
      StateStandby:
        if (!standby_request && found) next_state = StateRestart;
        else if (!standby_request)     next_state = StateReset;
      StateRestart:
        next_state = StateWake;
      StateWake:
        if (divider_seen && mode_preset) next_state = StateRelease;
        else if (divider_seen)           next_state = StateRelock;
      StateRelock:
        if (relock_give_up)   next_state = StateFail;
        else if (relock_done) next_state = StateRelease;
      StateRelease:
        if (hold >= 2'd2 && divider_seen) next_state = StateArm;
      StateArm:
        next_state = StateTrack;
      default: ;
    endcase

    if (standby_request && state != StateHalt && state != StateStandby)
      next_state = StateHalt;
  end

  // Every output but fail is decoded from the next state, so each one has a value in every state.
  // fail stays set through a standby taken in StateFail, so the status still shows it, and clears
  // at the wake. The pump waits one cycle in StateSettle after the last code move. The divider's dynamic nodes
  // leak once its clock stops, so its reset is asserted a cycle before the ring stops
  // (StateHalt) and released a cycle after the ring starts again (StateRestart). After a wake
  // the PFD stays in reset until the divider's first clr has been seen. vctrl is held at vmid
  // through the short search, and StateRelease waits for a clr that left the divider after the
  // last decision. divider_seen lags the divider by two cycles, so it is read from the third
  // cycle of StateRelease on, and the pump starts a cycle later (StateArm).
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state   <= StateReset;
      hold    <= '0;
      div_rst <= 1'b1;
      pfd_rst <= 1'b1;
      inj_en  <= 1'b1;
      preset  <= 1'b1;
      cp_en   <= 1'b0;
      fail    <= 1'b0;
      standby <= 1'b0;
      found   <= 1'b0;
    end else begin
      state   <= next_state;
      hold    <= next_state == state ? hold + 2'd1 : 2'd0;
      div_rst <= next_state == StateReset || next_state == StateHalt || next_state == StateStandby ||
                 next_state == StateRestart;
      pfd_rst <= next_state == StateReset || next_state == StateHalt || next_state == StateStandby ||
                 next_state == StateRestart || next_state == StateWake;
      inj_en  <= next_state != StateStandby;
      preset  <= next_state == StateReset || next_state == StatePreset || next_state == StateSearch ||
                 next_state == StateSettle || next_state == StateFail || next_state == StateRestart ||
                 next_state == StateWake || next_state == StateRelock || next_state == StateRelease ||
                 next_state == StateArm || next_state == StateRecentre;
      cp_en   <= next_state == StateTrack;
      fail    <= next_state == StateFail ||
                 (fail && (next_state == StateHalt || next_state == StateStandby));
      standby <= next_state == StateStandby;
      if (next_state == StateSettle)                                found <= 1'b1;
      else if (next_state == StateReset || next_state == StateFail) found <= 1'b0;
    end

  // SUB is not counted while the loop settles after the pump starts or a band step
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      ignore <= '0;
    else if (state == StateSettle || state == StateArm)
      ignore <= 5'(PumpIgnore);
    else if (state == StateReset || state == StateRestart || state == StateRecentre)
      ignore <= '0;
    else if (band_step)
      ignore <= 5'(StepIgnore);
    else if (ignore != 5'd0)
      ignore <= ignore - 5'd1;

  // code word
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      word <= StartWord;
    else if (state == StateReset && next_state == StatePreset)
      word <= {preset_code, 4'b1000};
    else if (state == StateReset)
      word <= StartWord;
    else if ((decide || relock_decide) && !bypass_sync)
      word <= next_word;
    else if (band_step && sub_sync)
      word <= band_lowered[12] ? 12'h000 : band_lowered[11:0];
    else if (band_step)
      word <= band_raised[12] ? 12'hfff : band_raised[11:0];

  // search counters
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step         <= StartStep;
      last_sub     <= 1'b0;
      have_sub     <= 1'b0;
      windows      <= '0;
      reversals    <= '0;
      bypasses     <= '0;
      clamp_pushes <= '0;
    end else if (state == StateReset) begin
      step         <= StartStep;
      last_sub     <= 1'b0;
      have_sub     <= 1'b0;
      windows      <= '0;
      reversals    <= '0;
      bypasses     <= '0;
      clamp_pushes <= '0;
    end else if (state == StateRestart) begin
      step         <= WakeStep;
      clamp_pushes <= '0;
    end else if (state == StateRecentre) begin
      step         <= RecentreStep;
      clamp_pushes <= '0;
    end else if (relock_decide) begin
      step         <= step >> 1;
      clamp_pushes <= !bypass_sync && pushes_clamp ? clamp_pushes + 2'd1 : 2'd0;
    end else if (decide) begin
      windows      <= windows + 6'd1;
      clamp_pushes <= !bypass_sync && pushes_clamp ? clamp_pushes + 2'd1 : 2'd0;
      if (bypass_sync) begin
        bypasses <= bypasses + 3'd1;
      end else begin
        step     <= next_step;
        last_sub <= sub_sync;
        have_sub <= 1'b1;
        if (reversal && least_step)
          reversals <= reversals + 3'd1;
      end
    end

  // lock and loss of lock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock       <= 1'b0;
      lol        <= 1'b0;
      fired      <= 1'b0;
      fired_sub  <= 1'b0;
      stepped    <= 1'b0;
      bypass_run <= '0;
    end else begin
      if (reg_we && reg_addr == AddrStatus && reg_wdata[1])
        lol <= 1'b0;

      if (next_state != StateTrack) begin
        lock       <= 1'b0;
        fired      <= 1'b0;
        stepped    <= 1'b0;
        bypass_run <= '0;
      end else if (track_decide && bypass_sync) begin
        fired   <= 1'b0;
        stepped <= 1'b0;
        if (bypass_run == 2'(LockWindows - 1)) lock <= 1'b1;
        else                                   bypass_run <= bypass_run + 2'd1;
      end else if (track_decide && persists) begin
        fired      <= 1'b0;
        stepped    <= band_step;
        bypass_run <= '0;
        lock       <= 1'b0;
        if (lock) lol <= 1'b1;
      end else if (track_decide) begin
        fired      <= 1'b1;
        fired_sub  <= sub_sync;
        bypass_run <= '0;
      end
    end

endmodule
