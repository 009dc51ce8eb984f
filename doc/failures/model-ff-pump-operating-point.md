# model bench: no fit at ff, the pump's dc deck finds no operating point

At ff (−40 C, 0.735 V) the model bench (schematic netlists of commit 659da04) ran its dc, ring sweep, bias start-up, in-situ and free-running decks to their ends, and then stopped in two places. The pump charge deck stopped on the first reference edge at 4.015 ns with "timestep too small" at node rpfd under the 10 ps cap, as the loop bench's step fit had at ff. The pump's dc deck (one ring, DAC and V-to-I bias feeding five pump copies held at the swept vctrl through ammeters) then spent minutes in repeated operating points: dynamic gmin, true gmin and source stepping all fail, the transient operating point solves the first sweep point and fails later in the sweep.

The same deck with the DAC replaced by an ideal current failed at the first point, with a sweep step of 10 mV it failed part way, and swept downward from 0.75 V it gave 13 of 16 points and then failed, so neither the DAC nor the sweep's direction is the cause. A smaller rshunt was not tried, because it would add its own current to the nanoamperes of leakage that the deck measures. The charge deck now runs again at a 5 ps cap when the 10 ps run stops, which has not been tried at ff yet, since the pump's dc deck stops the fit first. There is no model_ff.json, so the logic bench's ff case fails.
