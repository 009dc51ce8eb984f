# Ring bench code sweep in one .dc run

The first ring bench swept the DAC code in one `.dc` run, with each bit a behavioural source of the form floor(code/2^b) mod 2 and the whole ring on isum. Every code step changed several bits at once, the Newton solve failed, gmin and source stepping failed, and each point ended in a transient operating point. The run took minutes and stopped with a time step too small at code 3. The bench now sweeps only the isum voltage in one smooth `.dc` run, with the ring's own isum load and nine DAC copies (code 0 and each bit alone) side by side. Each code's current is the superposition of the single-bit copies, solved against the ring's load curve, and the direct runs confirm it.
