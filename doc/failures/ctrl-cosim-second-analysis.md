# Logic dead in a second analysis of the same deck

A deck that ran `tran`, then `reset` and `tran` again, saw every ctrl output high in the second run (code 0xFF, cp_en and div_rst high).
Icarus refused with "This VVP simulation has already run and can not be reused", and d_cosim then reported zero ports, so its outputs stayed at their initial ZERO and the output inverters drove every port high.
libvvp runs a compiled design once per process.
Every deck that contains ctrl therefore runs exactly one analysis, and a sweep runs one ngspice process per point.
