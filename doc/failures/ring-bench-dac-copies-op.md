# Ring bench: the operating point of twenty DAC copies

With the thermometer-coded DAC, the `.dc` run that measures every superposition code side by side (code 0, each low bit alone and each multiple of 16, twenty copies) spent over three minutes, nearly all of it in the first operating point, which needed dynamic gmin stepping. The time grew faster than the number of copies (one copy 1.2 s, four copies 7.9 s, 23 copies 105 s of CPU at tt). The bench now keeps one DAC copy on the isum sweep and steps it through the superposition codes with `alter`, each code on a 20 mV grid that is interpolated onto the 4 mV grid of the ring's load. The whole `.dc` step takes about 90 s.
