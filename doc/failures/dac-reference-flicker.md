# DAC reference stack sets most of the jitter

The jitter estimate at tt gives the DAC 1.18 ps rms of the 1.47 ps total, against 1.0 ps planned for pump, V-to-I and DAC together. In the `.noise` of the isum node, 82 % of the flicker comes from the reference diode stack Nref0 to Nref7 (13 fins, eight in series, 20 µA). The base and bit devices mirror it by about 18 to 1 into isum, so its flicker reaches the ring's current-to-frequency gain (3.9 MHz/µA) amplified. The ring's own load diode gives 13 %. The row is still met (4 ps). Fix, not yet made: give the reference stack more fins, so that its flicker falls with its area, or filter the mirror gate line with a kit capacitor, and rerun the estimate.
