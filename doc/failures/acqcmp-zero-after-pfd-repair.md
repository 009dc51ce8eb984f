# Comparator zero moved by the PFD repair

After the PFD's set gate and drivers were repaired, with both flip-flops equally loaded and the pump's charge at zero error down to +0.006 fC at tt, the model bench's comparator run still stepped the integrator by +13 mV a cycle at +2.5 ps and by only −4 mV at −2.5 ps. That is a gain of about 3.4 mV/ps and an error offset of about +1.3 ps, against 5.8 mV/ps and +0.44 ps in the last fit on the old PFD (which ran at a 10 ps step cap, so the two are not a like comparison). At −2.5 ps the SUB trigger did not trip within 12 cycles, and the fit stopped.

The comparator's switches are 2-fin devices of mixed threshold (Npup regular-Vt, Nnup super-low-Vt) on the same up_b and dn as the pump's switches, and its zero was trimmed (Ctrim) for the old PFD's slower, rounder pulses. The sharper pulses reach the two switch pairs at different points of their turn-on, so the comparator's zero no longer follows the pump's. The fit's SUB run now uses −5 ps so that it trips and reports the offset. The trim has to be redone against the repaired PFD, in the comparator.
