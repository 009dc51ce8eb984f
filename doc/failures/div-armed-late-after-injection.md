# div: armed_b rose close to the next ph1 fall

With sel taken from ph1 and the counter still clocked on ph3 rising, armed_b rose 91 ps after the injected ph1 edge at tt, only 28 ps before ph1 fell again. The clock passes two inverters and the retiming flop after ph3, which itself comes two stage delays after ph1, and the divider's logic slows at ss while the ring is held at 4.0 GHz by its band. Had armed_b risen after ph1 fell, sel would have opened for a moment while the reference was high, and the mux would have made an extra ph1 edge. The counter and the retiming flop are now clocked on ph1 rising, so every divider edge moves two stage delays earlier against the sel window, as ph3 was against the old window. At tt armed_b now rises 55 ps after the injected ph1 edge and 64 ps before ph1 falls. sel_a and sel_x drive the counter's load devices, so the load lets go before the injected edge reaches the counter clock. The ph3 port of the divider is kept but no longer connected inside the cell.
