# loop: the step-resolution count stopped on the fb pulse at ss

The loop bench counts the time points on each 10 to 90 % rise of the PFD inputs in the window, to show the step cap's resolution. In the clean-clone sign-off run of commit 72c87ac the ss loop locked, but the bench stopped after its transient with an index error in that count, so lock, spe, spur and the settled vctrl had no value at ss. After the step every fb pulse at ss peaks at 0.588 V, 88 % of the 0.665 V supply, because the pulse ends before fb reaches the rail, so a 10 % crossing had no 90 % crossing to pair with. The count now takes a pulse that turns back below 90 % up to its peak, with a test of both cases. The bench's figures on the saved waveform of that run give locked 1, vctrl 0.305 V, spe -2.07 ps and spur -43.0 dBc. The thin fb pulse itself stands in `signoff/pending`.
A rerun of the ss loop bench on the repaired count (commit 5215701) printed the same figures and a model agreement of 27.3 %.
