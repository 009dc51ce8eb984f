# div: the counter stops after late-ring windows at ss

In the PFD sign bench at ss (125 C), the ring on its slow band (288 ps a cycle) reaches its sixteenth cycle after the reference edge, so the reference is already low at the mux when sel opens and ph1 rises at once. After the first such window sel opened twice within 120 ps in each of the next two reference cycles, and after the step to the fast band (221 ps a cycle) it never opened again. fb had no edges after 5.8 ns, the PFD held UP high through every judged cycle, and the bench counted ten cycles of the wrong sign. At tt the same sequence gives one sel window a cycle and no fb until the ring catches up, and the bench counts none. The divider with the earlier, narrower sel path and armed_b driver gives the same ten cycles, so the widening did not cause it. The cause is not isolated yet. The short ph1 low time that the early reference leaves in the window is the first suspect, because the counter loads and armed_b resets within that window.
