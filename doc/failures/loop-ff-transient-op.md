# Closed-loop transient operating point still fails at ff

With the pump's and the comparator's dummies on private nodes, the loop bench's deck (preset code 0x98, vctrl 0.40 V) reaches an operating point at ff (-40 C, 0.735 V) under `.op`, by source stepping after both gmin methods fail, with no singular matrix reported. Before the change the same deck stopped with singular matrices at the internal nodes of Nupdum, Ndndum and the comparator's four dummies. The deck's own transient, run for 2 ns, still fails at ff: gmin and source stepping both fail and the transient operating point ends with a time step too small, with rshunt at 1e10 or 1e9 and with or without the initial condition on vctrl. At tt the same transient solves by dynamic gmin stepping. With the comparator taken out of the deck (sub and bypass tied low through 1 kOhm) the ff transient operating point solves by source stepping, so the comparator still holds what stops it. With the comparator in the deck but its sub and bypass outputs left on private nets, and the logic's inputs tied low, it solves as well, so the failure lies in the loop through the comparator's outputs and the logic's input bridges during source stepping, not in the comparator's own nodes. Stronger clear-state forcing devices (8 fins in place of 2) did not help. The cause is not isolated further.
