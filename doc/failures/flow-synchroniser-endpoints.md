# Synchroniser inputs left unconstrained by a false path

The first constraints for the synchronised comparator inputs declared them with `set_false_path -from [get_ports {sub bypass}]`.
OpenSTA's `check_setup -verbose` then reported the D pins of both first synchroniser stages (`sub_meta`, `bypass_meta`) as unconstrained endpoints, and the flow bench stops on any such warning because a slack would not cover those paths.
The inputs are now timed from a virtual clock, `comparator`, which is placed in its own asynchronous clock group with `clk` and the divider's `div_clr` clock.
Every endpoint is then constrained, no path from sub or bypass is timed against clk, and `check_setup` gives no warning at either Liberty corner.
