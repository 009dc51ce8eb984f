# Wake past the DAC's end: the case lost its premise

The logic bench's case `wake_past_dac_end` locks the model at ff and 60 C, takes a standby, and wakes 40 C hotter, where the target was to lie beyond code 255, so that the short search pushes the top clamp twice and ends in `fail`. After the DAC's range was widened (84 to 339 units of 4 µA) so that code 255 reaches 4.0 GHz at every crossing of temperature and supply, the model fitted at ff (model bench on the circuits of commit a1ddb5c, schematic) puts the top band at 4.602 GHz at vmid and 100 C. The case's own check ("target not past the top band") failed, and the short search settled on 0xce, so the fail path was not exercised at all (logic bench, signoff sim on the working tree of commit f57c0bd with the refitted parameter files).

## Cause

Inside the specification's ranges no temperature step now moves the target past the DAC's end; that is what the band rows at the crossings ask for. The case took its premise from the earlier, narrower DAC.

## Fix

The case keeps its lock, its standby and its 40 C step, and the reference rises by a fifth (to 300 MHz) during the standby, so the target of 4.8 GHz lies past the top band. The logic and its rules did not change; the case checks the same fail path as before: fail within 3000 cycles of the wake, lock low, the pump off, the code held at 0xFF and a last short search that ends in fail.
