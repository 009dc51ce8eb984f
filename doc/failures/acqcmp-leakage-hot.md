# acqcmp drifts at 125 C through slvt switches

At ss the integrator rose by about 4 mV every cycle with no error applied, so ADD fired at 0 ps. The switches next to the integrator were slvt, and at 125 C their off current (about 50 nA for the pmos against 20 nA for the nmos) charged the 22 fF node. Those two switches are now lvt, which leaves about 1.5 nA net and a drift of 0.3 mV a cycle at ss. The source-side switches stay slvt for speed, since they see no voltage across them while idle.
