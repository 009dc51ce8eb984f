# Pump source nodes leave a net UP charge every cycle

With the PFD driving the pump at zero phase offset, vctrl rose by 0.42 mV every reference cycle at tt (0.25 fC, about 2.5 ps of equivalent phase error once the PFD's own width difference is removed). After each switch opens, its source node keeps passing charge to vctrl through the current source until that device cuts off. The UP source node carries the larger switch and the 32-fin source, so its charge exceeded the DN node's. A capacitor of 0.8 fF on the DN source node balances the two. The offset is now 0.06 ps at tt, 0.09 ps at ff and 1.5 ps at ss, where 0.4 ps comes from the off-state leakage into vctrl.
