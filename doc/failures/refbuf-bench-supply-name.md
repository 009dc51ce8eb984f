# Buffer bench thresholds taken from the supply node

The first cut of the buffer testbench computed its half-supply threshold in the control block as `vdd/2`, and every `meas` failed with "Cannot evaluate". After the transient, `vdd` names the voltage of the supply node, so the expression gave a whole waveform instead of one number. The corner value is now passed in with `.csparam supply={vdd}` and the threshold is `supply/2`. Every measurement is also set to zero before it runs and the deck exits with code 1 if one is still zero, because a failed `meas` keeps its old value and ngspice still exits 0.
