# div: a window that waits for ph3 and ph5 let a late ring in twice

The first fb window in place of sel_b opened with sel and closed once sel had fallen, ph3 was high and ph5 was low, so that fb = NOR2(ph5, fbw_b) would run from the ring's ph5 fall to the injected edge's ph3 rise. With the ring 64 ps late at 4 GHz (skew deck at tt, vctrl not trimmed), the injected front reached ph5 only 35 ps after the ring's own ph5 fall. ph3 high and ph5 low then lasted too briefly to flip the window, which stayed open into the next cycle, and fb rose twice in one window.

No level of the ring phases alone tells a late ring edge that has not yet come from one that has passed. fb is now a latch: ph5 low sets it while the window is open, and it holds until the window closes. The window closes when sel is low, fb is high and ph3 is high, so it closes only after the ring's own edge has set fb and the injected edge has reached ph3. fb is then a full pulse however close the two edges come, and rpfd carries the same output devices and the inverter load of the latch.
