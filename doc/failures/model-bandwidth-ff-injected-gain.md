# model: the bandwidth at ff falls below 6 MHz with the injected ring's gain

The model's ring gain was the free ring's, scaled by the injected ring's frequency at one point. It now comes from the injected ring itself, measured in the in-situ run at vctrl 0.37, 0.40 and 0.43 V with the reference live. The injected ring's gain is below the free ring's at every corner.

| Corner | Injected gain (MHz/V) | Free gain, scaled (MHz/V) | Ratio |
|---|---|---|---|
| tt | 365.8 | 386.1 | 0.947 |
| ss | 185.3 | 201.4 | 0.920 |
| ff | 493.6 | 529.7 | 0.932 |

With it the model bench at ff (commit c0c0493) gives g = 0.138 at the 0.30 V end of the lock window and a bandwidth of 5.93 MHz, under the 6 MHz floor, where the transistor loop at the low end of the window gave 5.5 MHz. tt gives 7.92 MHz and ss 7.10 MHz at the same end. The transfer that carries the phase memory (commit 967676a) lowers it further, to 5.04 MHz at ff and 6.33 MHz at tt, because a negative m moves the slow pole towards 1.

Cf went from 102 fF to 75 fF, which raises g by 1.36 at every corner. The model bench runs on commit 0d14263 give 8.60, 9.55 and 6.89 MHz at tt, ss and ff, each at the 0.30 V end of the window. The transistor loop runs of the same commit still lock at every corner, with the reference spur at −32.52 dBc at tt (0.48 dB of margin, against −32.54 dBc at 102 fF in the loop bench run at tt on commit 8048fd4, since the spur is set by the static phase error more than by vctrl's ripple), −39.39 dBc at ss and −33.06 dBc at ff.
