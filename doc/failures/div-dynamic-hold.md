# div: counter state leaks when the ring stops outside the sel cycle

In a bench that held ph3 and ph5 low for 3 ns in a cycle without sel, at ss (125 C), armed_b fell from 0.665 V to 0.47 V within about 1.4 ns and sel started to rise. The TSPC output stages float while their clock is low, and leakage at 125 C is large enough to move them in about a nanosecond. In operation the ring only waits while the mux waits for the reference, which is the sel cycle, and there the load devices hold the counter and armed_b stays low (25 mV at most after 3.5 ns at ss). No change was made to the cell. The ring must never be stopped with rst_b high, so standby has to assert the divider reset before the ring stops.
