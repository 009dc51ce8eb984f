# Derived figures from .meas param lines failed under .control

The buffer testbench first derived its printed figures (duty cycle, power, skew) with `.meas tran NAME param='...'` lines in the netlist while the transient ran from a `.control` block. The base measurements succeeded, but every `param` line reported "insertnumber: fails" and printed "failed", and the `.meas` results were not available as vectors in the control block either. The measurements were moved into the control block as `meas` commands and the figures are computed there with `let`.
