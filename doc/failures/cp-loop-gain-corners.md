# Loop gain spread over the corners

With Icp mirrored from the ring's bias current, g = Kvco·Icp·N/(Cf·f0²) followed the V-to-I's gm, and every other term moved the same way. The V-to-I's gm spreads by 2.07 between ss and ff at 0.40 V, mostly from mobility, because ss runs at 125 C and ff at −40 C. Every device flavour and stack tried for the V-to-I gave about the same ratio. The ring's vbn mirror loses headroom at ss, so Icp was 83 µA there against 103 µA at tt. The ring's df/dI at ss is 0.70 of its f/I, and Cf spreads by 1.35. From the equation, with Icp and gm from `.dc` at the loaded code and df/dI from the loop bench's ring sweep (schematic, Cf 200 fF, commit 744f053), g was as follows.

| vctrl | tt | ss | ff |
|---|---|---|---|
| 0.30 V | 0.161 | 0.059 | 0.307 |
| 0.40 V | 0.203 | 0.072 | 0.394 |
| 0.50 V | 0.201 | 0.070 | 0.390 |

The loop bench's g_step (0.398, 0.771 and 0.601) is a fit of one ratio to the PFD errors after the step, and the PFD error is not N·δ alone. The delay from the reference edge to the next output edge moves with the reference's timing in the mux. At tt it grows by 9 ps after the step and returns over five cycles. At ss it keeps 0.3 of each PFD error (a line fitted over 35 cycles of the same run), so part of the phase error survives the injection and the samples after the step rise from −8.0 to +5.3 ps, which the fit reads as a fast pole. The ring's own free periods leave the mux out. N times the change of their mean over the cycle after the step, against the step cycle's PFD error, gives g = 0.201, 0.074 and 0.376 at tt, ss and ff (`tools/loop_gain.py` on the same runs), which agrees with the equation.

The pump's bias now passes through a regular-Vt copy (Nbpo, 60 fins) of the super-low-Vt diode Nbpd. The copy runs near its threshold, so its current rises with temperature and with slow process and cancels most of the gm spread. Icp at 0.40 V is 51 µA at tt, 86 µA at ss and 27 µA at ff (`.dc`), and Cf is 75 fF. From the same equation g is 0.21 to 0.27 at tt, 0.16 to 0.20 at ss and 0.17 to 0.23 at ff over 0.30 to 0.50 V, a spread of 1.65 against the 2.26 that the bandwidth and peaking rows allow. The closed loop at commit 0eda7c5 (schematic) gives g = 0.252, 0.228 and 0.204 at tt, ss and ff from the free periods, against 0.26, 0.197 and 0.223 from the equation at the settled vctrl (0.382, 0.475 and 0.386 V). At ss the pump's gain through the PFD for ±20 ps is 119 µA against 84 µA at `.dc` (pump bench), which accounts for most of the difference there.

At ss the share of the error that survives the injection now makes the loop ring. The samples after the step are +1.1, +11.4, +16.7, +17.7, +14.4, +7.7, −1.0 and −7.6 ps and the error decays by about 0.25 in each period of about ten cycles, so the window's errors still move by ±0.6 ps. The injection at ss must be repaired before g there can be judged by the PFD errors.

Three costs of the compensation remain. It follows temperature as much as process, so the crossings (slow and cold, fast and hot) must be run before it is trusted. A copy near threshold is sensitive to mismatch, and with 9 and 60 fins σ of Icp is estimated at 20 to 30 % for a threshold offset of 30 mV/√nfin, so both devices must grow at the same current density. The smaller Icp at ff makes every fixed charge (switch charge, the source balance capacitor) about four times larger in picoseconds than before, and the ff loop's window error is −2.3 ps against −0.5 ps before.
