# PFD reset width too wide once the delay came from a starved stage

The first version that replaced the 10.5 kOhm reset resistor with an inverter starved by the ring bias kept the rest of the reset loop as it was. With junction areas on every device the reset width was 25.5 ps at tt, 32.9 ps at ss and 19.7 ps at ff with the pump and comparator loads, and the starved stage contributed only 5 to 6 ps of it. The other gates of the loop (the series NOR pull-up, the reset driver, the clear device and the flop's rising output) took about 20 ps at tt and spread like gate delay. Those devices were widened (NOR pull-up 4 to 8 fins, clear devices 2 to 4, flop pull-ups 3 to 6, reset driver 3 to 12) so that the gate part of the loop shrank to about 9 ps, and the starved stage, whose delay follows the ring's stage delay at 4.0 GHz, now carries about 11 ps. The width is 20.9, 21.8 and 18.5 ps at tt, ss and ff.
