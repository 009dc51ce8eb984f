`timescale 1ps/1ps

// The co-simulation wrapper in preset mode from reset, printing the code register and the
// inverted output vector on every falling clock edge.
module cosim_lines_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [0:24] out;

  mdll_ctrl_cosim cosim (.in({clk, rst_n, 1'b0, 1'b0, 1'b0}), .out);

  always #2000 clk = ~clk;

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (24) begin
      @(negedge clk);
      $display("code %02h out %b", cosim.code, out);
    end
    $finish(0);
  end

endmodule
