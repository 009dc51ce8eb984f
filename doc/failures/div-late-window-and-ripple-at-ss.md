# div: late-ring windows and the count ripple stopped the divider at ss

Two faults together gave the ten wrong-sign cycles of the PFD sign bench at ss (125 C), and the first of them is the likely cause of the missing sel in the model bench's in-situ run at ss, which was not rerun (its rings run at about 4.0 GHz or faster, where the ripple did not fit).

## Count ripple longer than a ring cycle

The arming state for N = 16 is 1111, reached from 0000, so the carry ripples through all four TSPC stages before the compare can fall. In a deck of the PFD sign bench with the divider's internal nodes saved (schematic, ss, codes 137 then 255 at 0.40 V), the fast band ran at 221 ps a cycle. There q0 rose 51 ps after the ck edge, each later stage took 62 to 66 ps, and ar fell 276 ps after the ck edge, 60 ps after the next ck edge had already sampled it. armed_b never fell, so sel never opened after the step, the PFD held UP and every judged cycle was wrong. On the slow band (288 ps a cycle) ar fell only 3 ps after the sampling edge, so the divider worked there by a narrow margin.

The two data devices of the dynamic stage and the output pull-up of every counter stage (N0n2 to N3p4) and the four devices of the compare stack (Nrtn0 to Nrtn3) now have 2 fins. In the divider bench at ss with N = 16 at 4.6 GHz, ar falls 168 ps after the ck edge and 48 ps before the next one. The wider output pull-ups leak more into a floating low q, but the N = 8 case at 2.0 GHz, whose counter nodes float longest, still counts at ss.

## A window that opens after the reference edge

On the slow band the sixteenth ring cycle ends after the reference edge, so when sel opens the reference is already high at the mux and ph1 rises within 20 ps. ph1 had been low for only about 65 ps, ck never made a full low pulse, and the compare had no time to see the loaded state, so armed_b stayed low. sel closed on ph1, the mux went back to ph5, which was still high, and ph1 fell again. sel then opened and closed every 130 ps for 1.4 ns, until the reference fell. The divider lost a reference cycle, fb stayed high for 2 ns, and the PFD paired every later fb with the previous rpfd.

A version that held sel open until ph5 fell was tried first and was worse. The short ph1 low pulse died in the ring before it reached ph5, so ph5 never fell, and sel and ph1 stayed high until the reference fell.

Two series nmos that pulled br low when ph1 rose inside the window (gates ph1 and sel_a) gave one window a cycle in that deck, but they also conducted at the low level of ph1, which never reaches vss. In the divider bench at ss they closed every N = 8 window 43 ps after it opened, before the injected edge, and were removed.

A 2-fin pmos (Nwinar, gate sel_x) now pulls ur high while sel_a is high, so ar rises in any ck low of the window without waiting for the load to pass through the counter and the compare. ar still rises only while ck is low, so the normal window cannot close itself before the injected edge. In the same deck at ss the late window now opens three times in 430 ps instead of every 130 ps for 1.4 ns, and armed_b rises at 11.10 ns. The late window is therefore shortened but not removed, and the PFD sign bench at ss is the run that judges it.

## What is left

With both changes the PFD sign bench (schematic) gives 1 wrong cycle at ss and 0 at tt and ff. The late windows at ss leave UP high until the next fb edge, so in the cycle where the ring first runs ahead (rpfd at 38.13 ns) UP from the earlier cycle still fills the first half of the judged period, and the net is 1946 ps of UP against an fb lead of 81 ps. UP is not cleared after a late window at ss although clr follows every window. The cause was later traced to a clear pulse that peaked at 0.43 V after such a window and did not reset the PFD. Its repair is in div-clr-runt-at-ss.md, and with it the bench gives 0 at every corner.

## Coverage

The divider bench runs N = 16 with the ring at 4.6 GHz, the top of the band search, and releases rst_b 1.3 ns after the start, while ph1 is low. Before the change that case gave no sel window at ss. The divider bench drives the phases from sources, so it cannot show a window that opens after the reference edge. That case is held by the PFD sign bench at ss. With both changes the divider bench (schematic) gives no count errors at tt, ss and ff, and the loaded skew bench at tt reads −5.98 ps against −5.85 ps before.
