# ring bench: direct runs at slow codes stop at ff

The ring bench's direct run at code 0x3F at ff (-40 C) stopped with "timestep too small" at node iref, both with injection and in its rerun with sel closed, so the bench gave no band figures at ff (CI run of 744f053). Slow codes were run with a 10 ps step cap to save time. The same deck with a 5 ps cap ran to its end, while gear integration, a 1 pF capacitor on iref and a smaller gmin each still stopped. Every direct run now uses the 5 ps cap of the other codes.
