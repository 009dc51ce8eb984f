# Loop step comparison that could not see the loop gain

The loop bench compared the model with the transistors on a 40 ps reference step that came four cycles after the pump was enabled. The figure was the worst of the first eight sample differences over the first transistor sample. That sample was mostly what was left of the start, 13 ps at tt, because the start had not decayed when the step came. On the published tt samples the figure read 120 % for the fitted model, 190 % for a model with twice the loop gain and 217 % for half of it (design review, "Review of the model, the logic and the third mux"), so it could not tell a right gain from a wrong one.

The start now serves as the step. vctrl starts off lock, so the ring holds a frequency error of about 30 ps until the pump acts, and the model replays it from the same first pumped error. The figure is the sum of the sample differences over the sum of the transistor samples, from the step cycle to 25 cycles after it. It reads 50 % for twice the loop gain, 9 % for 1.1 times and 200 % for a swapped sign on first and second order responses. The comparison ends before the first transistor sample within five times the settled error, because the pump's offset and the ripple sit in that error. A 40 ps step after the start had decayed below 1 ps would have come about 15 cycles after the pump and moved the window out by as many cycles, where using the start shortens the run by four cycles.
