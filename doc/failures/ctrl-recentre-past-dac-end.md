# A wake past the DAC's end searched without end

The short search of a wake and the recentre search in lock saturated at 0x000 or 0xFFF with no fail rule of their own. With the target past the DAC's top, the short search ended on 0xFF, the pump could not hold the loop, band tracking stepped into the clamp and the recentre search ran again, for as long as the loop ran, with lock and fail both low. The Icarus case `wake_at_clamp` asserted that fail stays low in that case. On the RTL of 4bdd15d, the logic bench's case that locks at ff and 60 C on code 0xF6 and wakes 40 C hotter, where the top band at vmid is 3.948 GHz, saw no fail within 3000 cycles of the wake.

A short or recentre search now counts the decisions in a row that push a clamp, as the cold search does, and the second one ends it in StateFail, with the code frozen at the clamp, lock low, the pump off and vctrl preset. A wake into such a fail is then left only through a further standby, whose wake searches again from reset. In the same case the short search from 0xF6 reaches 0xFF at its second decision and fails at its fourth. `wake_at_clamp` now expects fail at the third decision of the short search, and cases at the bottom clamp and for a recentre that reaches the top were added to the Icarus test.
