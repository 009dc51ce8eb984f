# Peaking from the injected edge's phase memory

The model's jitter transfer is taken from its own sampled loop: a reference edge is kicked by ±1 ps at each of five points of the lock window, and the output's phase over each reference cycle is the injected edge's time plus half the ring's drift. The injected edge moves by m for each ps of the last PFD error, so the output carries m·e directly, and at half the reference rate the error e is about 2/(1 − d + m − g/2) times the reference's own movement. A negative m therefore adds peaking twice, through the error's gain and through the injected edge itself.

On the committed parameter files (model, commit b3934e1, m = d = 0 in the files) the worst peaking at N = 16 is 1.24 dB at tt, 1.06 dB at ss and 0.97 dB at ff. With m = −0.235 and d = 0.30, the first loop's figures at tt, it is 8.99, 8.53 and 8.32 dB, with a second pole at −0.42 to −0.46. With m = −0.05 and d = 0, inside the slope limit of 0.05 that the block benches hold, it is already 2.18 dB at tt, 1.99 dB at ss and 1.90 dB at ff, and m = −0.02 gives 1.62, 1.43 and 1.34 dB. A positive m or a negative d lowers the peaking (m = +0.05 gives 1.13 dB at tt).

With the present g of up to 0.25 at 0.45 V at tt, the peaking row holds only for m above about −0.013 (−0.015 gives 1.52 dB), so the injection slope's limit of ±0.05 is not enough on its negative side. Either the injected edge must be held that still against the ring's error, or g at the top of the window must come down. The model bench prints the m and d that it runs on beside its figures.

The in-situ run with vctrl held (model bench runs on commit 0d14263) measures m = −0.209, −0.234 and −0.132 and d = −0.041, +0.030 and −0.039 at tt, ss and ff on the present mux, so the row misses by far. Three values of Cf were tried against it. The first two are model bench runs at every corner, and the third is computed on the parameter files of the second with only cf_f scaled, which is all that Cf changes in the model, since the pump's charge is measured with vctrl held.

| Cf | Peaking at tt / ss / ff (dB) | Bandwidth at tt / ss / ff (MHz) | Run |
|---|---|---|---|
| 102 fF | 4.93 / 5.62 / 3.19 | 6.33 / 7.02 / 5.04 | model bench fits of commits 23c504a (tt), 79531bf (ss) and c0c0493 (ff), worst window point computed with the model's transfer of commit 967676a |
| 75 fF | 5.49 / 6.13 / 3.56 | 8.60 / 9.55 / 6.89 | model bench runs on commit 0d14263 |
| 204 fF | 4.20 / 4.90 / 2.68 | 3.16 / 3.36 / 2.70 | computed on the 75 fF files with cf_f scaled by 2.72 |

The peaking falls only slowly with g and still reads 3.7, 4.4 and 2.3 dB with g below 0.03, because the output carries m·e directly and the second pole stays near m/(1 − d) whatever g is. No Cf meets the row while the injected edge follows the ring's error. Cf is kept at 75 fF for the bandwidth row, and the peaking row stands in `signoff/pending` until the mux stops passing the ring's error to the injected edge. Its earlier pass came from a first-order model that did not follow the circuit.
