# Comparator slope set by its switches, not its currents

After the switches went back to 2 fins, the integrator moved 4.1 mV a cycle per ps of error when discharging and 3.1 mV when charging (tt, driven by the PFD), which put T at 2.6 ps a cycle on the SUB side and 3.6 ps on the ADD side, above the half band step of 2.8 ps. Raising both currents by half (12-fin stacks in place of 8-fin ones) and the charge mirror to 13:8 raised the slopes by under 10 %, because a few picoseconds of error pass through the 2-fin switches while they are still turning on. Wider switches move the comparator's zero (see the note on its zero). The thresholds were moved instead: the ADD trigger's input stack went to 16 fins, which narrows its window from 89 to 47 mV, and the SUB trigger's feedback went back to 8 fins (71 mV), so both sides sit near 2 ps a cycle at tt.
