`timescale 1ps/1ps

// d_cosim hands the first node of each bridge list to the leftmost bit of the
// vector, so both vectors count up from 0 in the order of the SPICE lists.
module mdll_ctrl_cosim #(
  parameter bit       PresetLoad = 1'b0,
  parameter bit [7:0] PresetCode = 8'h00
) (
  input  logic [0:3]  in,
  output logic [0:12] out
);

  logic       preset_load = PresetLoad;
  logic [7:0] preset_code = PresetCode;
  logic [7:0] code;
  logic       cp_en, preset, inj_en, cmp_clr, div_rst, fail, done;

  // plusargs in sim_args take over from the compiled parameters
  initial begin
    void'($value$plusargs("preset_load=%d", preset_load));
    void'($value$plusargs("preset_code=%d", preset_code));
  end

  mdll_ctrl ctrl (
    .clk         (in[0]),
    .rst_n       (in[1]),
    .sub         (in[2]),
    .bypass      (in[3]),
    .preset_load,
    .preset_code,
    .code,
    .cp_en,
    .preset,
    .inj_en,
    .cmp_clr,
    .div_rst,
    .fail,
    .done
  );

  // every output passes one kit inverter on the analog side
  assign out = ~{code[0], code[1], code[2], code[3], code[4], code[5], code[6], code[7],
                 cp_en, preset, inj_en, cmp_clr, div_rst};

  // search trace for the acquisition run
  // flushed at once, so a long run shows its progress in the log
  always @(posedge in[0])
    if (ctrl.decide) begin
      $display("mdll_ctrl: decision at %0t ps, word %03h, sub %0d, bypass %0d", $time, ctrl.word,
               in[2], in[3]);
      $fflush;
    end

  always @(posedge done) begin
    $display("mdll_ctrl: done at %0t ps, code %02h", $time, code);
    $fflush;
  end

  always @(posedge fail) begin
    $display("mdll_ctrl: fail at %0t ps, code %02h", $time, code);
    $fflush;
  end

endmodule
