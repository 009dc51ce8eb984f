# d_cosim counter clocked on its reset input

A counter run in d_cosim changed once and then held while its clock kept toggling.
The Icarus shim of d_cosim maps the first node of each bridge list to the most significant bit of the Verilog vector, so with `input [1:0] in` the clock listed first arrived on `in[1]` and the reset listed second on `in[0]`.
The counter was written as `always @(posedge in[0])` and so counted the single rising edge of the reset, while its outputs came back in reverse order as well.
The outputs also appeared 1 ns late, because the `delay` parameter of d_cosim defaults to 1 ns.
The wrapper now declares ascending vectors (`[0:3]` and `[0:12]`), so that index k is the k-th node of the SPICE list in both directions, and the model sets `delay=1p`.
