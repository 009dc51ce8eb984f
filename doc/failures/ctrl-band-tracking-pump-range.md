# Band tracking leaves vctrl at the end of its range

The logic bench's temperature ramp was run around the loop model with the model's made-up example parameters in place of fitted ones, on a scratch merge of the model.
The comparator fires only when the PFD error exceeds its dead band of T over eight cycles (5.4 ps a cycle with T = 43 ps), and the pump holds the error below that until the V-to-I converter runs out of gain.
The first band step of the ramp to -40 C therefore came with vctrl at 0.05 V.
The example parameters give the pump no current below 0.1 V, so after each step the pump could not raise vctrl, the code alternated between two bands every 27 cycles, and leakage pulled vctrl to 0 V.
With a scratch copy of the parameters in which UP keeps its current down to 0 V and DN up to 0.6 V, the steps no longer alternated and lock was regained within 5 ps after every part of the ramp and both 5 % supply steps.
vctrl still ended at 0.09 to 0.14 V or at 0.67 to 0.70 V each time, outside the 0.30 to 0.50 V lock window, because nothing moves it back once the drift stops and the error is inside the dead band.
The logic follows its rules here, and no change was made to it. Keeping vctrl inside the lock window under drift needs a sense of vctrl itself (a window comparator on vctrl, for example) or a comparator threshold below the one that sets BYPASS, which is an analog change, so the bench keeps the lock-window check and the case stands as a miss.
