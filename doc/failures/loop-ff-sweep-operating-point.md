# Loop bench's band sweep without an operating point at ff

With the reworked PFD, the loop bench's band sweep at ff (−40 C, 0.735 V) solved its operating point by dynamic gmin stepping around code 223, but the next sweep, around code 224, failed. Dynamic and true gmin stepping and source stepping failed on the divider's stack nodes, and ngspice's own transient operating point then stopped with a time step too small. Its defaults step by 100 ns over 10 µs, and it starts from the last iterate of the failed stepping. The same deck with `optran 0 0 0 10p 4n 0`, a transient operating point from zero in 10 ps steps, converged at once. The operating point at ff had been marginal before (see the closed-loop transient operating point at ff), and it turns on small changes of code or circuit.

The runner now reruns a deck whose operating point failed once, with that transient operating point over 20 ns, and says so at the top of the log text. Decks that solve by Newton iteration or stepping never take this path, so no figure at tt or ss moves.
