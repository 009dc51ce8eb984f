# Ring bench: time step too small on the reference input at ff

At ff the sweep transient stopped at 13.6 ns with a time step too small on ref_in, the node between the 500 Ohm source resistor and refbuf, while the reference was flat. The node carried only the gate of refbuf's first inverter, a time constant near 0.1 ps against a 5 ps step, so the trapezoidal rule rang on it whenever the replica stages kicked refbuf through its gate-drain capacitance, until the step collapsed. With a 1 fF route on ref_in the same run stopped at 78.5 ns. The source now has 10 fF of output and route capacitance (5 ps with the 500 Ohm), which is still a tenth of the 50 ps edge.
