# ff: band tracking walks the code once the pump closes

With the parameters fitted at ff on the pump bias of 27 µA (model bench, schematic netlists of commit 95f3238), the cold search of `mdll_ctrl` around the model froze on code 0xD8 at 0.77 µs. Band tracking then stepped the code down to 0xCC while the pump drove vctrl to 0.733 V, the supply rail, and lock was asserted there at 2.32 µs. The fitted pump gives +0.148 fC a cycle at zero phase error against a slope of 39.6 µA, so the locked loop sits at a PFD error of −3.7 ps a cycle. The comparator trips SUB at −19.4 ps over its eight cycles of integration, −2.4 ps a cycle, so SUB fires in every window in lock and every second window steps the band. This is the gap between the comparator's zero and the pump's zero described for tt in the note on SUB firing in lock, now larger than the dead band at ff.

The wakes after ±20 C then start from a code 12 bands off with vctrl at the rail. The short search moves the code as it should, but the same walk follows the pump's start, so neither wake settles within 5 ps in 600 cycles and the model bench prints no relock figure at ff. The Python copy of the search had run the pump on a fixed code after the freeze and could not show this. No fix is made in the logic, whose tracking rules are kept. The pump's zero must come within the comparator's dead band at ff, and the charge deck that sets it loads the PFD with three pumps, which the loop does not.
