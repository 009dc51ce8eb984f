module mdll_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sub,
  input  logic       bypass,
  input  logic       preset_load,
  input  logic [7:0] preset_code,
  output logic [7:0] code,
  output logic       cp_en,
  output logic       preset,
  output logic       inj_en,
  output logic       cmp_clr,
  output logic       div_rst,
  output logic       fail,
  output logic       done
);

  localparam int DivResetCycles = 4;
  localparam int PresetCycles   = 2;
  localparam int Window         = 8;
  localparam int SkipWindows    = 2;
  localparam int MaxWindows     = 40;
  localparam int MaxReversals   = 7;
  localparam int MaxBypass      = 4;
  localparam int MaxClampPushes = 2;

  localparam logic [11:0] StartWord = 12'h800;
  localparam logic [10:0] StartStep = 11'h400;

  typedef enum logic [2:0] {
    StateReset,
    StatePreset,
    StateSearch,
    StateFrozen,
    StateFailed
  } state_t;

  state_t      state;
  logic [1:0]  hold;
  logic        load;
  logic [3:0]  phase;
  logic [1:0]  skip;

  logic [11:0] word;
  logic [10:0] step;
  logic        last_sub;
  logic        have_sub;
  logic [5:0]  windows;
  logic [2:0]  reversals;
  logic [2:0]  bypasses;
  logic [1:0]  clamp_pushes;

  logic        window_end;
  logic        decide;
  logic        reversal;
  logic        least_step;
  logic [10:0] next_step;
  logic [12:0] raised;
  logic [12:0] lowered;
  logic [11:0] next_word;
  logic        pushes_clamp;
  logic        settle;
  logic        give_up;

  assign code = word[11:4];

  // decision at the end of each window
  // A window is one cycle of cmp_clr and then Window cycles of integration.
  // sub and bypass are taken at the edge that ends the last integration cycle,
  // the same edge that raises cmp_clr, so a decision takes Window + 1 cycles.
  assign window_end = phase == 4'(Window);
  assign decide     = state == StateSearch && window_end && skip == 2'd0;

  assign reversal   = have_sub && sub != last_sub;
  assign least_step = step == 11'd1;
  assign next_step  = reversal && !least_step ? step >> 1 : step;

  // saturating update
  assign raised  = {1'b0, word} + {2'b00, next_step};
  assign lowered = {1'b0, word} - {2'b00, next_step};
  assign next_word = sub ? (lowered[12] ? 12'h000 : lowered[11:0])
                         : (raised[12]  ? 12'hfff : raised[11:0]);

  assign pushes_clamp = sub ? word == 12'h000 : word == 12'hfff;

  // freeze rules
  assign settle = bypass ? bypasses == 3'(MaxBypass - 1)
                         : reversal && least_step && reversals == 3'(MaxReversals - 1);
  assign give_up = !settle &&
                   ((!bypass && pushes_clamp && clamp_pushes == 2'(MaxClampPushes - 1)) ||
                    windows == 6'(MaxWindows - 1));

  // sequencer and registered outputs
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state   <= StateReset;
      hold    <= '0;
      load    <= 1'b0;
      phase   <= '0;
      skip    <= 2'(SkipWindows);
      div_rst <= 1'b1;
      inj_en  <= 1'b1;
      preset  <= 1'b1;
      cp_en   <= 1'b0;
      cmp_clr <= 1'b1;
      done    <= 1'b0;
      fail    <= 1'b0;
    end else begin
      // window timing, running once the divider is released
      if (state != StateReset) begin
        phase   <= window_end ? '0 : phase + 4'd1;
        cmp_clr <= window_end;
        if (window_end && skip != 2'd0)
          skip <= skip - 2'd1;
      end

      case (state)
        StateReset: begin
          hold <= hold + 2'd1;
          if (hold == 2'd0)
            load <= preset_load;
          if (hold == 2'(DivResetCycles - 1)) begin
            hold    <= '0;
            div_rst <= 1'b0;
            if (load) state <= StatePreset;
            else      state <= StateSearch;
          end
        end

        StatePreset: begin
          hold <= hold + 2'd1;
          if (hold == 2'(PresetCycles - 1)) begin
            state  <= StateFrozen;
            preset <= 1'b0;
            cp_en  <= 1'b1;
            done   <= 1'b1;
          end
        end

        StateSearch:
          if (decide) begin
            if (settle) begin
              state  <= StateFrozen;
              preset <= 1'b0;
              cp_en  <= 1'b1;
              done   <= 1'b1;
            end else if (give_up) begin
              state <= StateFailed;
              fail  <= 1'b1;
            end
          end

        default: ;
      endcase
    end

  // search registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word         <= StartWord;
      step         <= StartStep;
      last_sub     <= 1'b0;
      have_sub     <= 1'b0;
      windows      <= '0;
      reversals    <= '0;
      bypasses     <= '0;
      clamp_pushes <= '0;
    end else if (state == StateReset && hold == 2'd0 && preset_load) begin
      word <= {preset_code, 4'b1000};
    end else if (decide) begin
      windows <= windows + 6'd1;
      if (bypass) begin
        bypasses <= bypasses + 3'd1;
      end else begin
        word         <= next_word;
        step         <= next_step;
        last_sub     <= sub;
        have_sub     <= 1'b1;
        clamp_pushes <= pushes_clamp ? clamp_pushes + 2'd1 : 2'd0;
        if (reversal && least_step)
          reversals <= reversals + 3'd1;
      end
    end

endmodule
