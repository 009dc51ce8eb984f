# Unknown read data in the reset test of the synthesised logic

The logic test drives every input unknown while reset is asserted, and it failed on the synthesised netlist with reg_rdata unknown, while the RTL passed.
The read port is a combinational multiplexer on reg_addr. In the RTL an unknown address falls to the `default` branch of the `case` and reads 0, but the gates pass the unknown through.
The data of a read from an unknown address is not a reset fault, so the reset case now keeps reg_addr at a known address and leaves every other input unknown.
