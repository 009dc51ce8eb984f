# Closed loop: reference spur from a mid-cycle kick

The first locked loop at tt met lock and static phase error (2.4 ps) but gave a reference spur of -26 dBc
against the -32 dBc row. Within each reference cycle the output periods were 249.8 ps while the reference was
high and 251.0 ps while it was low, and the period in which the reference fell was 241.5 ps. Two causes are
likely. The mux puts its data devices next to ph1 and its select switches behind them, so the disabled
reference branch still hangs one internal node on ph1, and which node that is follows the level of refd_inj.
The falling reference edge also switches both replica stages, whose starve devices share the ring's isum and
nbias lines, and that kicks every stage current for one period. The planned fix swaps the mux's select switches
to the output side and gives the replica stages a bias line of their own or a decoupled one. The row stays
pending with its best figure until then.
