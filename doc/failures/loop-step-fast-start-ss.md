# Loop bench: no model figure at ss with doubled wire loads

The loop bench compares the model with the transistors on the start's response, from the first pumped edge until the first transistor sample that lies within five times the settled error, and it gives no figure with fewer than six samples. The settled error is the largest PFD error of the measuring window. At ss with every wire load doubled (`--at wscale=2`, commit 6760db5) the loop locked, and its start fell from −36.67 ps through −27.51, −21.86, −15.83, −10.87, −6.80, −4.09 and −2.75 ps to −2.00 ps. The window held −1.91 to −2.07 ps, so the cut lay at 10.35 ps. Five samples lay beyond it, and the bench printed "model step: no figure, 5 transistor samples lie outside the settled error, 6 are needed".

The settled error here is the loop's static offset (a mean of −1.99 ps), and the ripple about it is below 0.1 ps. The cut keeps that offset below a fifth of every compared sample, which the sum of differences needs because the offset sits in each raw sample of both the model and the transistors. The count of samples that the cut leaves, however, depends on the ratio of the start's error to the static offset and on how fast the start decays, not on the loop's agreement with the model. A loop that settles faster or has a larger static error gives fewer samples, and the row then has no figure, which fails it. The start also does not decay at one rate: the ratio of successive errors about the settled level falls from 0.74 to 0.31 as the error shrinks, so the five samples hold only the large-signal part of the response.

Over first-order responses that decay at 0.74 a cycle to the same −2.0 ps, the measure reads as follows (computed with `step_error_pct`, not simulated).

| Samples compared | Model at twice the gain | 1.1 times | Half |
|---|---|---|---|
| 4 | 30.2 % | 3.6 % | 20.6 % |
| 5 | 34.4 % | 4.5 % | 26.8 % |
| 6 | 37.2 % | 5.2 % | 32.6 % |
| 14 | 40.5 % | 7.1 % | 61.6 % |

The a and b printed at this corner (0.4863 and 0.3582) come from the five samples, which is exactly as many as a fit of a, b and the settled level needs. Nine samples give a = 0.954 and b = −0.133.

No change is made yet. Lowering the count of six would give this run a figure, but it relaxes the bench's own condition. The repair proposed is to compare responses about each side's own settled level, ending where the transistors' response falls within five times the window's ripple, and to leave the static offset to the static phase error row. That changes the figure's definition and needs a loop run at every corner to confirm.
