# Ring mux with its own branches: path skew on the way, and the ring's recovery after a late edge

The third mux gives the ring branch and the reference branch their own starve devices and puts both branches' selects next to ph1, so neither branch has a node that can reach ph1 while it is deselected. The window (selh) is set in the ring by a pmos stack on ph1 and sel_b as ph1 falls, and it is released once ph1 is high and either ph5 is low or, through a 4-fin device, ph3 is high. The divider opens sel as ph5 rises in the armed cycle, so sel_b is already low when ph1 falls. On the divider bench at tt sel_b falls 79.8 ps before ph5, and in a probe deck with a 32-fin set stack (24 fins now) selh_b fell 24 and 31 ps after ph1 at tt and ss, about 70 ps ahead of the reference at lock. fb is a latch set by ph5's fall inside a window that closes as ph1 falls after sel, so it follows the ring's own edge also when that edge comes after the injected ph1 rise. Three steps on the way missed the path skew or the fb slope, all on the skew bench with its sweep of the ring's own edge (schematic).

## Injected reference gated by the window

The first build kept the gate on the injected replica, opened by sel or the held window. At ss a reference 60 ps early came about 20 ps after the gate had opened, and refd_inj fell about 7 ps later than the compared refd, because the gate device's inner node had not charged. The ring edge measured against refd_inj then shrank, and the fb slope came out at 0.066 although fb followed ph5 within 0.3 ps at every point. The path skew was 8.54 ps, with the replica part at 4.79 ps and the mux part at 5.91 ps (injection slope −0.027).

With the selects next to ph1 the gate is no longer needed. The replica's gate input is tied high as in the compared copy, so both replicas are identical stages. A 2-fin nmos in series with one on refd_inj drains the leakage that charges mi_pa from the reference branch's starve node outside the window. Without it mi_pa sat at 0.68 V and gave its charge to ph1 as the window opened, which moved the injected edge with the time since the opening.

## Unstarved reference pull-down

The reference branch's pull-down first ran to vss without a starve pair, so that ph1 settled low soon after the window opened. When refd_inj fell it fought the pull-up harder than the ring branch's starved pull-down does, and the injected edge came 5.9 ps (ss) later than the ring's own. With the ring branch's run switch and a 48-fin starve pair copied into it, the mux part fell to 2.2 to 2.9 ps, and a 140-fin reference pull-up (128 in the ring branch) took it to 0.4 to 0.7 ps. The injected ph1 starts from the rail after the hold, while the ring's own ph1 starts from the tail of its fall, and the wider pull-up makes up for that.

## Replica loads

refd_inj still carried copies of the old hold gate (24 and 2 fins) and of the old fb nor with its 1 fF route, and refd a 48-fin dummy. The replica part was 4.2 to 5.9 ps. The copies now follow ph5's new loads (the 4-fin window nand and the divider's two ph5 inverters), and the refd dummy is 76 fins. An 88-fin dummy overshot to −1.5 and −0.7 ps at ss and ff, and 70 fins left ff at 2.01 ps.

| Step (schematic, skew bench) | Corner | skew_ps | refbuf_mux | mux | div_gate | injection_slope | fb_slope |
|---|---|---|---|---|---|---|---|
| gated replica, unstarved pull-down | ss | 8.54 | 4.79 | 5.91 | −2.04 | −0.027 | 0.066 |
| ungated, starved pull-down | tt | 7.07 | 5.12 | 2.73 | −0.68 | −0.041 | −0.009 |
| ungated, starved pull-down | ss | 5.15 | 4.19 | 2.21 | −1.12 | −0.041 | 0.001 |
| ungated, starved pull-down | ff | 8.34 | 5.93 | 2.88 | −0.47 | −0.036 | −0.014 |
| 88-fin dummy, 140-fin pull-up | ss | −3.78 | −1.52 | 0.12 | −2.17 | −0.057 | 0.004 |
| 88-fin dummy, 140-fin pull-up | ff | −2.09 | −0.67 | 0.11 | −1.50 | −0.055 | −0.011 |
| 70-fin dummy, 48-fin reference starve | tt | 1.18 | 2.27 | 0.39 | −1.35 | −0.044 | −0.007 |
| 70-fin dummy, 48-fin reference starve | ss | 0.26 | 1.48 | 0.66 | −1.75 | −0.036 | −0.001 |
| 70-fin dummy, 48-fin reference starve | ff | 2.01 | 2.85 | 0.24 | −1.05 | −0.030 | −0.013 |
| 76-fin dummy, 48-fin reference starve | tt | −0.01 | 1.24 | 0.37 | −1.51 | −0.046 | −0.006 |
| 76-fin dummy, 48-fin reference starve | ss | −0.93 | 0.51 | 0.63 | −1.88 | −0.047 | 0.001 |
| 76-fin dummy, 48-fin reference starve | ff | 0.79 | 1.76 | 0.25 | −1.20 | −0.040 | −0.013 |

The 88-fin run at tt gave no figures: its operating point failed, and ngspice went on to the transient and exited 0, so the runner did not try the transient operating point. The runner now tries it whenever the log reports a failed operating point.

## Not repaired: the ring's recovery after a late edge

The injection slope is not linear. On the early side the injected edge stays within 0.1 ps of its delay at lock, and on the late side it comes 0.3, 2.2 and 4.5 ps early for a ring 11, 32 and 53 ps late (tt), because ph1 has not settled low when the reference follows its fall that closely. The next cycle moves too. After a late edge the injected wave meets stages 2 to 5 before their outputs have settled from the ring's own wave, and it reaches ph5 sooner: 93.7 ps from the injected ph1 rise to ph5's rise with the ring 32 ps late and 80.1 ps with it 53 ps late, against 99.0 ps at lock, while the rest of that cycle is unchanged. In the sweep the ring edge of the following window is 8.8 and 25.5 ps earlier than the reference offsets put it. On the early side the next window moves by 0.04 to 0.09 ps per ps. The bench's injection_slope does not include this, and the loop's next error carries it, so on the late side the loop is still not first order. The skew bench now prints recovery_slope, the fitted shift of the injected wave's arrival at ph5 per ps of the ring's own edge. Read again from the saved waveforms it is −0.174, −0.141 and −0.130 at tt, ss and ff with the 70-fin dummy and −0.186, −0.180 and −0.180 at tt, ss and ff with 76 fins, and close to lock the wave moves by −0.1 ps a ps on the late side and −0.03 on the early side. Ring stages whose outputs settle within the half period are the next step.

## Taken out after the sign-off run

The mux and divider were merged and a clean-clone `.ci/run` was started on them (commit 65bca42, with the ring's enable buffer on both run switches). The ring bench failed at ss with "no whole injection cycle between 0 and 21.4 ns", so its sweep deck found no injection window with the new divider's sel. At tt and ff the ring bench's DC deck had a failed operating point at one step of its sweeps, which ngspice passes over and which the earlier runner accepted. The runner of this branch reran the whole deck from a 20 ns transient operating point, and after 35 minutes neither run had ended. The loop had settled on codes 184, 197 and 224, four to five above the previous divider's. The run was stopped and the earlier mux and divider restored. Before the rebuilt mux returns, the ring bench's injection-cycle search must follow the new sel, the runner's rerun must be limited to transient decks, and the loop, ring, model and pfdsign benches must run on it at every corner.
