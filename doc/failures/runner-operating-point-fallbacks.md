# Operating points that fail every fallback

Two transient decks found no operating point with the runner's fallbacks of the time (Newton with gmin and source stepping, a transient operating point from zero in 10 ps steps over 20 ns, and abstol 1e-10 A with vntol 1e-5 V):

- the loop bench's live band sweep at ss, −40 C and 0.665 V (`make loop-crossing`, circuits of commit a1ddb5c), where Newton ended in NaN from every start;
- the outbuf bench's fourth mismatch seed at ff in the clean-clone run of `.ci/run` on commit f57c0bd, where every fallback ended in NaN with "trouble with node iref", so the bench stopped and the duty-cycle row had no figure at ff.

Scratch copies of the stopped decks were run with other options. The first solved with abstol 1e-9 A and vntol 1e-4 V (gmin of 1e-10 S did not help). The second failed with those, with abstol 1e-8 A and vntol 1e-3 V, with gmin 1e-10 S, with more gmin and source steps, with a nodeset on iref and with rshunt of 1e8 Ω, and solved from a transient operating point in 1 ps steps over 5 ns.

## Fix

The runner now tries, in order and each from the deck as written: the transient operating point in 10 ps steps, abstol 1e-10 A with vntol 1e-5 V, abstol 1e-9 A with vntol 1e-4 V, and a transient operating point in 1 ps steps over 5 ns. Each rerun writes its own deck, and each failed run's log keeps the name of what it tried. The looser tolerances stay below reltol's share of every current and level that a figure reads (0.1 % of 1 µA and of 0.1 V).
