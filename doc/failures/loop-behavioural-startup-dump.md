# Behavioural loop: start-up dump onto vctrl

The first behavioural loop ran away: vctrl climbed past 10 V within 150 ns and the ring ran at 8 GHz.
The first reference edge set UP at 1 ns, while the divider had not yet produced its first sel, so no fb edge
reset the PFD for about 2 ns. With 100 uA into 200 fF that dumped about 1 V onto vctrl before the first
comparison, and every later cycle started from a wrong count. The pump is now enabled only after the divider
runs (12 ns in the behavioural deck, two reference cycles after the divider reset in `mdll_ctrl`), and the
PFD is cleared after every injection, so the first comparison pairs a reference edge with its own fb edge.
