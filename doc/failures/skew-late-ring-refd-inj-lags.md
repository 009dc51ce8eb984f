# skew: refd_inj lags its reference when the ring is late

With the rebuilt mux the skew bench at tt reads injection_slope −0.064 and fb_slope 0.291 (schematic, code 172, vctrl 0.427 V). The early side of the sweep is clean: from the ring 45 ps early to lock, fb follows the ring's edge to within 1 ps and the injected edge moves by 0.04 ps a ps. The late side is not. refd_inj falls 6 ps after refd at lock, 17 ps after it with the ring 20 ps late and 29 ps after it with the ring 38 ps late, because the reference then arrives only 50 to 60 ps after sel opens, and refd_inj, whose pull-down is enabled by sel and sel_d, falls later the sooner the reference follows sel. The bench measures the ring's edge against refd_inj, so on the late side it reads the ring as less late than fb shows, and both slopes take the difference.

The cause inside the replica (the state of rpi_nx when sel opens, or sel_d arriving after sel) is not isolated, and it is not repaired. A window that opens earlier against the reference, or a replica whose enable settles before the reference can arrive, would remove it.
