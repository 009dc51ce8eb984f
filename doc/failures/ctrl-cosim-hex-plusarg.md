# Hexadecimal plusarg rejected inside the ctrl subcircuit

A preset code passed to the logic as `+preset_code=c8` in the `sim_args` of the d_cosim model stopped ngspice with "Undefined parameter [c8]".
Inside a subcircuit, numparam reads `name=value` in a model line as a parameter expression, and `c8` is not a number.
Decimal values (`+preset_code=200`) pass through unchanged, so the wrapper reads the plusarg with `%d`.
A bench that keeps the stock `sim_args` can instead compile the preset into `ctrl.vvp` with `-P mdll_ctrl_cosim.PresetLoad=1 -P mdll_ctrl_cosim.PresetCode=200`.
