# Ring enable driven straight from the logic

In the loop deck the ring ran 2.5 % slower than in every block bench at the same code and vctrl: 249.7 ps against 243.5 ps at code 187 and 0.40 V at tt, with isum, nbias and vbn equal to 0.1 mV (scratch copies of the loop's band-sweep deck and the model's free-ring deck, schematic, commit 26c3861). The block benches drive the ring's `en` from an ideal source. In the loop it comes from the logic's INVx1, and the run switch Nmxen (192 fins) couples every swing of mx_en into its gate, so `en` moved between 0.64 and 0.85 V every ring cycle and the mux's pull-down ran with less drive. The same offset put the code of 4.0 GHz 8 to 12 codes higher in the loop bench than in the ring, skew and model benches, and put the ring of the model's step fit 75 MHz fast at the loop's settled vctrl.

The ring now buffers `en` locally: a 4/3-fin inverter loads the logic, and a 24/16-fin inverter drives en_l to Nmxen, Nmxoff and the hold gates. With `en` from an INVx1 the period is 243.6 ps and en_l stays within 0.69 to 0.73 V.

With the buffer the loop deck found no operating point at ff, and at tt only with a nodeset. The logic's outputs are unknown at the operating point, so the bridges leave `en` at mid-rail and the two inverters at their midpoint. Dynamic and true gmin stepping, source stepping and the transient operating point all failed at ff, also with nodesets on en, en_b and en_l. The loop bench now holds en_b and en_l at the stopped ring's levels during the operating point (`.ic`), which converges by dynamic gmin stepping at ff.
