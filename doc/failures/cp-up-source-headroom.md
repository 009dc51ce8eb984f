# UP source leaves the replica loop's range at ss

With 16 or 24 fins in the UP source, the DC mismatch at ss reached -20 % and -8.5 % at vctrl = 0.50 V. Only 165 mV is left across the UP switch and source there, so the source runs in triode and needs a gate voltage below what the replica amplifier (low-Vt NMOS inputs) can reach. The UP source was set to 32 low-Vt fins and the amplifier inputs were changed to regular-Vt devices, which lowers the amplifier's tail node and with it the lowest vbp. The mismatch at ss is now -2.3 % at 0.50 V and below 0.4 % elsewhere.
