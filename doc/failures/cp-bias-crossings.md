# Pump bias at the crossings of temperature and supply

The bandwidth rows were met at the three sign-off corners, but the model bench at tt, 125 C and 0.735 V gives 31.59 MHz against 25 MHz, with peaking of 8.87 dB (signoff sim of the row `bandwidth_hot_high_supply` on the circuits of commit bd60d4d, schematic). The whole loop on the transistors at that condition agrees: its error after the pump's start decays by about 0.41 a reference cycle, near 36 MHz.

## Cause

Icp is the ring's vbn current through the super-low-Vt diode Nbpd (9 fins), copied by the regular-Vt Nbpo (60 fins) near its threshold and then ×4. The copy's current is exponential in the two devices' threshold difference, so it grows with heat and with supply: Icp at vctrl 0.40 V is 49.7 µA at tt, 25 C, 0.70 V, 16.9 µA at ss, −40 C, 0.665 V and 140.6 µA at ff, 125 C, 0.735 V. The ring's gain and the V-to-I's gm do not follow it.

A DC estimator gave the pieces of g = Kvco·Icp·N/(Cf·f0²) at every crossing: the V-to-I's gm, Icp of each bias variant, the free ring's df/dI at 4.0 GHz with the reference live, and Cf with its cscale. It was scaled to the model's g at tt, 25 C, 0.70 V (scratch runs on the circuits of commit 9917172, schematic). Bandwidth 6 to 25 MHz asks for g from 0.140 to 0.467, a ratio of 3.33.

| Part | ff, −40 C | ss, 125 C | ratio |
|---|---|---|---|
| V-to-I gm at 0.40 V (µS) | 141.3 | 70.8 | 2.00 |
| ring df/dI at 4.0 GHz (MHz/µA), 0.735 V | 3.57 | 2.90 | 1.23 |
| Cf (fF) | 64.2 | 86.8 | 0.74 |

So with any Icp that is flat over process, temperature and supply, g still spreads by 3.66 at 0.40 V and by 4.40 over 0.30 to 0.50 V, more than 3.33. The present copy gives g from 0.059 (ss, −40 C, 0.665 V, about 2.4 MHz) to 0.853 (ff, 125 C, 0.735 V), a ratio of 14.4. It meets the rows at ss, 125 C, 0.665 V and ff, −40 C, 0.735 V, the sign-off corners, where heat and process cancel.

## Attempts

Each attempt was a scratch copy of the pump netlist run through the model bench (signoff sim, schematic) on the circuits of commit 9917172 or later.

1. A true mirror of the ring's bias (Nbpo a super-low-Vt copy of Nbpd, 4 fins, so Icp tracks the ring's current). Estimated g ratio 5.31. The model bench gave 5.52 MHz at ss and 35.65 MHz at ff with peaking of 1.25 and 2.94 dB, so it breaks the bandwidth row at both sign-off corners where it holds now.
2. A low-Vt copy (Nbpo low-Vt, 14 fins). Estimated g ratio 5.46. The model bench gave 30.55 MHz and 2.98 dB at tt, 125 C, 0.735 V.
3. A blend of the present copy at half size (30 regular-Vt fins) and a 2-fin super-low-Vt mirror. Estimated g ratio 6.81 (0.096 to 0.652). At ff, 125 C, 0.735 V the model bench's in-situ fit stopped: the PFD error at the first pumped edge was −20.7 ps, so the comparator tripped before the fit's window.

## What remains

No bias taken from the ring's current alone meets the rows: the best mix of the present copy and a true mirror that the estimator finds reaches 0.90 of the allowed spread. A flat part from iref, the 20 µA bandgap current, rises with neither heat nor supply. Scratch copies of the pump with iref as a new port, a copy of the DAC's eight-device reference stack (4 or 5 fins a device) into a low-Vt PMOS mirror onto vbd, and Nbpo cut to 12 to 20 fins (DC estimator at all thirteen conditions on the circuits of commit 9917172) give these spreads of g.

| Nbpo fins, stack fins | g, least (where) | g, most (where) | ratio |
|---|---|---|---|
| 12, 5 | 0.138 (ss, 125 C, 0.665 V) | 0.445 (ff, 125 C, 0.735 V) | 3.23 |
| 15, 5 | 0.144 (ss, −40 C, 0.665 V) | 0.487 (ff, 125 C, 0.735 V) | 3.39 |
| 15, 4 | 0.120 (ss, −40 C, 0.665 V) | 0.443 (ff, 125 C, 0.735 V) | 3.70 |
| 18, 4 | 0.122 (ss, −40 C, 0.665 V) | 0.485 (ff, 125 C, 0.735 V) | 3.96 |
| 20, 5 | 0.148 (ss, −40 C, 0.665 V) | 0.555 (ff, 125 C, 0.735 V) | 3.75 |

The best is within 3 % of the 3.33 that the rows allow, which is less than the estimator's own error: it is first order, scaled at one condition, and leaves out the mux's phase memory that the model carries. So the pump's bias alone cannot be shown to hold the bandwidth at every crossing while the V-to-I's gm, the ring's df/dI and Cf spread by 3.66 between them; a V-to-I whose gm spreads less, or a bias that follows that gm, is the next step. None of these copies is built. The row `bandwidth_hot_high_supply` stays in `signoff/pending` with the present circuit's figures.
