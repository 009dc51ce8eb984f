# The closed-loop logic cases could not see a wrong search

The cocotb cases checked only that the loop locked in the end, with its error, vctrl and timing. A band step in lock of the wrong sign, or a sign-change counter that counted more than the reversals, still ended in lock, because the recentre search or the bypass windows recovered, and only the Icarus port test caught them.

The cases now replay every search on the SUB and BYPASS levels that its decisions read, taken from the trace three rows before the edge that decides (two synchronising flip-flops and the sampling edge). The code after every decision must be the replayed one, which checks the sign of the first step and the halving of the step at each reversal, and the number of decisions and the way the search ends (settle or fail) must agree. The wake and recentre searches are replayed with their own steps, and every band step in lock must move one band against the persistent level that caused it. The replay follows the rules and not the loop's parameters, so it holds when the parameter files are refitted.

Three planted bugs in `tests/cases/mutants`, each applied to a copy of the RTL, fail the closed-loop cases. The band step of the wrong sign fails the loss of lock and band tracking cases, and a step that halves at every decision fails all of them. The counter that counts every decision at the least step fails the ten cases whose cold search at tt and N = 16 has a decision at the least step that does not reverse, where it freezes a decision early. Where every decision at the least step reverses (N = 8 at tt, and ff at 60 C) it freezes as the rules do, and those cases pass.
