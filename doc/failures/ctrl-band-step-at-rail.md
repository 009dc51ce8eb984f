# Band tracking could not bring vctrl back from a rail

In the logic bench with the parameters fitted at tt (CI run of 7ac37e5), the comparator in lock fired only once the pump could no longer hold the error, which on the falling side happens with vctrl between 0.08 and 0.04 V, below the V-to-I's threshold. There the pump's UP current is almost gone. The one-band step then left an error of the opposite sign (+5.9 ps) that the pump could not remove, the next two windows stepped the code back, and the code alternated between two bands with vctrl held at the rail by leakage. After the divide ratio was changed from 16 to 15, vctrl went to 0 V at once, the code walked down one band every 27 cycles from 0xB3 and then alternated between 0xA4 and 0xA5, and lock did not return within 2000 cycles. Over the temperature ramp the hold points ended with vctrl at 0.000 to 0.005 V.

A persistent decision in lock that follows a band step before any BYPASS window now starts a short search from the present code: vctrl is preset to vmid, one window is skipped, five decisions move the code by 16, 8, 4, 2 and 1 bands, and the pump starts a cycle after the next clr. The search starts at 16 bands rather than the wake's 8 because a 5 % supply step moves the ring by about 19 bands at tt. With 8 bands the search after the supply step down ended 4 bands short and the pump left vctrl at 0.300 V. A drift that the pump can follow still ends in one band step and a BYPASS window, so single band steps are kept. Around the model at tt, lock returns 165 cycles after the divide ratio change, on code 0x9F. At the ramp's hold points vctrl is 0.342, 0.458 and 0.355 V at −40, 125 and 25 C, and 0.393 and 0.397 V after the 5 % supply steps.

The logic still has no sense of vctrl. On the rising side tracking steps the band only because the locked loop's error grows to about +1.3 ps as the ring's gain falls above 0.45 V, which trips ADD over six cycles at tt. Keeping vctrl inside the window by rule needs a window comparator on vctrl.
