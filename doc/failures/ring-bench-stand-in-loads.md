# Ring bench loads did not match the top level

The closed loop at tt locked at vctrl 0.27 V, while the ring bench had put 4.0 GHz at 0.40 V for the same band, so the loaded ring ran about 3.5 % faster than the bench predicted. The bench hung a 3-fin inverter on ph3, on refd and two on ph5, and 0.5 fF on every phase, which is heavier than the divider and output buffer that the top level actually places there. The bench now instantiates the real div (held in reset, so sel stays closed) and outbuf with its 20 fF load, with route capacitors only on the nets that leave the ring in the top level. With these loads the ring runs about 5 % faster at the same isum (4.26 GHz against 4.06 GHz at 870 uA), and the band that centres 4.0 GHz moves down accordingly.
