# model bench: the bias start-up stops at iref on the supply ramp

Since the DAC became thermometer-coded, the model bench's first deck (fit/bias.sp, the supply ramped from 0 in 1 ns with uic and the preset held) stopped at every corner with "timestep too small" at node iref, 0.52 ns into the ramp. The code, preset and switch levels were dc sources at 0.7 V from the first point, so the decoders' inputs sat above their own supply, and the first step drew 0.19 A from vdd. Holding Iref at zero until 1 ns did not move the failure, so the 20 µA source was not the cause. The stop falls where the supply crosses 0.35 V, as the thermometer decoders resolve and the eight-high reference stacks still sit in weak inversion at a few tens of millivolts, and with the 0.2 ns step cap the solver could not follow that turn-on. Gear integration, 1 pF on iref and a smaller gmin had not helped either.

The deck now brings the code bits, preset, sel_b, up_b and dn_b up with the supply, since the logic that drives them runs on it, and gives the supply PWL a corner every 5 ps through the ramp and the nanosecond after it. That keeps the step at 5 ps or less only there, and the rest of the 300 ns run keeps its 0.2 ns cap. The deck ran to its end at tt in 44 s of CPU and gave a start-up of 9.33 ns, and in the model bench it ran at ss (10.53 ns) and ff as well. A run with a 5 ps cap over the whole 300 ns also reached its end but took 582 s, and gave 9.18 ns with the levels held at 0.7 V from the start.
