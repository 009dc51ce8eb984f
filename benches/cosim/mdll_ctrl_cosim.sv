`timescale 1ps/1ps

// d_cosim hands the first node of each bridge list to the leftmost bit of the
// vector, so both vectors count up from 0 in the order of the SPICE lists.
module mdll_ctrl_cosim #(
  parameter bit       PresetLoad = 1'b0,
  parameter bit [7:0] PresetCode = 8'h00
) (
  input  logic [0:4]  in,
  output logic [0:24] out
);

  logic       preset_load = PresetLoad;
  logic [7:0] preset_code = PresetCode;
  logic       reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic [7:0] code;
  logic [14:0] thermometer;
  logic [4:0] n;
  logic       cp_en, preset, inj_en, cmp_clr, div_rst, pfd_rst, lock, lol, fail, standby;
  logic [1:0] writes;

  // plusargs in sim_args take over from the compiled parameters
  initial begin
    void'($value$plusargs("preset_load=%d", preset_load));
    void'($value$plusargs("preset_code=%d", preset_code));
  end

  // register writes on the first three edges after reset, inside the four cycles of divider
  // reset, so the sequencer starts with them: N = 16, the preset code, and the mode
  always_ff @(posedge in[0] or negedge in[1])
    if (!in[1])              writes <= 2'd0;
    else if (writes != 2'd3) writes <= writes + 2'd1;

  always_comb begin
    reg_we = writes != 2'd3;
    case (writes)
      2'd0:    {reg_addr, reg_wdata} = {3'd0, 8'd16};
      2'd1:    {reg_addr, reg_wdata} = {3'd2, preset_code};
      default: {reg_addr, reg_wdata} = {3'd1, 6'b0, 1'b1, preset_load};
    endcase
  end

  mdll_ctrl ctrl (
    .clk     (in[0]),
    .rst_n   (in[1]),
    .sub     (in[2]),
    .bypass  (in[3]),
    .div_clr (in[4]),
    .reg_we,
    .reg_addr,
    .reg_wdata,
    .reg_rdata,
    .code,
    .thermometer,
    .n,
    .cp_en,
    .preset,
    .inj_en,
    .cmp_clr,
    .div_rst,
    .pfd_rst,
    .lock,
    .lol,
    .fail,
    .standby
  );

  // every output passes one kit inverter on the analog side
  // b0..b3, then the segment lines t1..t15
  assign out = ~{code[0], code[1], code[2], code[3],
                 thermometer[0], thermometer[1], thermometer[2], thermometer[3], thermometer[4],
                 thermometer[5], thermometer[6], thermometer[7], thermometer[8], thermometer[9],
                 thermometer[10], thermometer[11], thermometer[12], thermometer[13], thermometer[14],
                 cp_en, preset, inj_en, cmp_clr, div_rst, pfd_rst};

  // search trace for the acquisition run
  // flushed at once, so a long run shows its progress in the log
  always @(posedge in[0])
    if (ctrl.decide) begin
      $display("mdll_ctrl: decision at %0t ps, word %03h, sub %0d, bypass %0d", $time, ctrl.word,
               ctrl.sub_sync, ctrl.bypass_sync);
      $fflush;
    end

  always @(posedge cp_en) begin
    $display("mdll_ctrl: pump on at %0t ps, code %02h", $time, code);
    $fflush;
  end

  always @(posedge lock) begin
    $display("mdll_ctrl: lock at %0t ps, code %02h", $time, code);
    $fflush;
  end

  always @(posedge fail) begin
    $display("mdll_ctrl: fail at %0t ps, code %02h", $time, code);
    $fflush;
  end

endmodule
