# Charge kicks stopped the transient with a time step too small

The first kick bench drove each kick as a PWL triangle with 2 ps ramps at 1 ps resolution. At 23.35 ns the injected ring's transient stopped with a time step too small, because PWL corners off the 10 ps grid fall next to the ring's own fast edges. Every kick is now a Gaussian current pulse (sigma 3 ps) from a behavioural source, which sets no breakpoints, and the 50-kick run at tt reaches its stop time.
