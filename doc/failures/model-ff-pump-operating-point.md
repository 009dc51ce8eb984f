# model bench: no fit at ff, the pump's dc deck finds no operating point

At ff (−40 C, 0.735 V) the model bench (schematic netlists of commit 659da04) ran its dc, ring sweep, bias start-up, in-situ and free-running decks to their ends, and then stopped in two places. The pump charge deck stopped on the first reference edge at 4.015 ns with "timestep too small" at node rpfd under the 10 ps cap, as the loop bench's step fit had at ff. The pump's dc deck (one ring, DAC and V-to-I bias feeding five pump copies held at the swept vctrl through ammeters) then spent minutes in repeated operating points. Dynamic gmin, true gmin and source stepping all failed, and the transient operating point solved the first sweep point and failed later in the sweep. With an ideal DAC current, a 10 mV sweep step or a downward sweep it still failed part way, so neither the DAC nor the sweep was the cause.

The five copies share nothing at dc but the bias net pvbn, which only drives gates. Run alone on the same bias at ff, each copy (up, dn, idle, standby, preset) swept all 16 points from 0 to 0.75 V in about 5 s of CPU, and so did the bias with no copy. Each copy holds its own replica amplifier loop around vbp and rep, whose nodes sit on leakage alone when a switch is off (rep in standby, dnsrc with dn low). One Newton solve over all five loops fails when any one of them does, and gmin and source stepping over the joint matrix could not bring five such loops in together at −40 C.

The deck is now split into one dc deck a pump state, each with its own ring, DAC and V-to-I bias, and the idle deck alone carries Cf and does the ac and operating-point reads for the capacitance and vmid. No tolerance, shunt or sweep step was changed. The charge deck's rerun at a 5 ps cap ran to its end at 148 ns. The model bench at ff (commit 6624255) then fitted every figure and wrote tests/cases/model_ff.json, with a fit CPU of 908 s.
