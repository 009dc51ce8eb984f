# Ring: an injection as sel opens fights ph5 at ff

At ff (-40 C) every ring-bench transient with injection stopped with a time step too small (reported on ref_in) at a sweep level below 4.0 GHz, with trap and with gear, and with the Newton limit raised to 100. Just before the stop, sel had opened, the reference was already high, refd_inj was low and ph1 stood at mid-rail. A ring slower than N times the reference reaches its window after the reference edge, so the mux takes the reference as soon as sel opens. ph1 then rises while ph5 is still high from the edge that opened the window, and sel = NOR(armed_b, ph1) closes within a few tens of picoseconds, handing ph1 back to the ring branch, which drives it low again. In lock the reference arrives with the ring's own ph5 fall and the handover is clean, but the case is reached in the band search from every slow band.

The ring bench now runs the sweep or a direct run again with the divider held in reset when the run with injection stops, takes the frequency over whole reference periods with the reference live, and prints how many sweep levels ran with injection (sweep_levels_injected). The handover itself is not repaired. Holding sel open until ph5 has fallen, or holding the mux on the reference branch for a fixed delay after the injected edge, would remove it and belongs with the divider's window timing.
