# PFD operating point fails at ff

The transient operating point of the PFD bench failed at ff (-40 C) with every node NaN, while tt and ss solved. The dynamic flop nodes and the nodes inside the series stacks have no DC path when both devices of a stack are off, and at -40 C the off currents are too small for the solver. Every bench holds rst high for the first 0.3 ns, so the flop nodes start driven, and sets `.option rshunt=1e9`, which adds under 1 nA at any node. A deck that starts the PFD without these needs an initial condition on the flop nodes.
