# Band tracking leaves vctrl at the end of its range

The logic bench's temperature ramp was run around the loop model with the model's made-up example parameters in place of fitted ones, on a scratch merge of the model.
The comparator fires only when the PFD error exceeds its dead band of T over eight cycles (5.4 ps a cycle with T = 43 ps), and the pump holds the error below that until the V-to-I converter runs out of gain.
The first band step of the ramp to -40 C therefore came with vctrl at 0.05 V.
The example parameters give the pump no current below 0.1 V, so after each step the pump could not raise vctrl, the code alternated between two bands every 27 cycles, and leakage pulled vctrl to 0 V.
With a scratch copy of the parameters in which UP keeps its current down to 0 V and DN up to 0.6 V, the steps no longer alternated and lock was regained within 5 ps after every part of the ramp and both 5 % supply steps.
vctrl still ended at 0.09 to 0.14 V or at 0.67 to 0.70 V each time, outside the 0.30 to 0.50 V lock window, because nothing moves it back once the drift stops and the error is inside the dead band.
The logic follows its rules here, and no change was made to it. Keeping vctrl inside the lock window under drift needs a sense of vctrl itself (a window comparator on vctrl, for example) or a comparator threshold below the one that sets BYPASS, which is an analog change, so the bench keeps the lock-window check and the case stands as a miss.

With the parameters fitted at tt by the model bench (schematic netlists of commit add9eb1), the search froze on code 0xb0 with vctrl at vmid, and band tracking then walked the code down to 0xa8 within 350 cycles while the pump raised vctrl to 0.69 V.
There the comparator's offset and the pump's zero differ by about 2 ps a cycle, so SUB fires in every window of the locked loop and two such windows step the band.
The same run with the comparator threshold raised by 30 % stayed on 0xb0 at 0.419 V, and with the threshold lowered by 30 % it never asserted lock.
A shorter integration window in tracking than in the search would raise the error that tracking needs above that offset, but it changes the plan's windows and was not made.

With the fourth mux (commit 9917172) the model bench's fit at tt gives the comparator an error offset of −0.93 ps, where it was +1.11 ps, so its dead band lies about symmetric about zero error (ADD above +2.6 ps a cycle, SUB below −2.6 ps). The case `band_tracking_temperature_and_supply` then ends the ramp to 125 C on code 0xab with vctrl at 0.658 V and a locked error of +1.88 ps, inside the dead band, and fails its lock-window check (logic bench on the parameter files refitted on the circuits of commit a1ddb5c). This is the miss foreseen above. The logic bench keeps the case, runs it and lists it as a miss, counted apart from its failures, until the logic has a sense of vctrl.
