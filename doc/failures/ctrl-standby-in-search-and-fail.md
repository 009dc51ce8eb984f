# Standby was not taken in the cold search or in fail

The sequencer left StateSearch only on a freeze or a fail and StateFail never, and neither state tested the standby request. A request made during the cold search therefore waited for the freeze (up to 40 windows, 1.76 µs), and one made after fail was never taken, so a PHY could not stop a failed loop. On the RTL of 4bdd15d, the logic bench's case that asks for standby in fail still saw the ring running with inj_en and preset high 200 cycles after the request, and the case that asks for it three decisions into the cold search saw the search go on.

A standby request now leads to StateHalt from every state but StateHalt and StateStandby, and the decision windows stop while it is pending, so no decision is taken on the edge that leaves. Standby keeps the code as it does from lock. fail stays set through a standby taken in StateFail, so the status still shows the failure, and clears at the wake. A kept code that no search has frozen on carries no information, so a flag records whether the code was found (a search that froze, or the preset code) and is cleared at reset and at fail. The wake returns to the short search only when it is set, and otherwise starts again from StateReset with the middle code, the full step and the divider's reset of a cold start. In the logic bench (model parameters of tests/cases, tt) the ring stops two cycles after the request in both states, and the search after the wake locks.
