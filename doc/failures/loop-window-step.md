# A finer step for the loop's window kicks the settled loop

The loop bench first ran trap with a 5 ps cap while the loop settled and paced a step of about 1 ps for the last ten reference cycles. At tt the loop had settled within ±0.4 ps from 69 ns to 141 ns at vctrl 0.379 V, and then the PFD error jumped to −18.9 ps in the second cycle of the window and decayed with vctrl falling towards 0.342 V, so the window read locked 0. The cause is numerical. Trap's step moves the ring's simulated frequency: with the reference live at code 185 and vctrl 0.40 V the ring runs at 4.0002 GHz with a 5 ps cap, 4.0085 GHz with 2.5 ps and 4.0117 GHz with 1.25 ps, so the finer window step made the ring about 0.3 % faster and the loop had to settle again. The bench now keeps one cap, 2.5 ps, for the whole transient, and its figures are compared with a run at a 1.25 ps cap.
