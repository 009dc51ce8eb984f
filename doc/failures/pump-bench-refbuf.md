# Pump bench stopped at its ring bias sweep

The pump bench takes the ring's bias at 4.0 GHz from the ring sweep, and that sweep now drives the ring through refbuf with the reference live. The pump bench's configuration listed no refbuf, so its `.dc` deck stopped with an unknown subcircuit at every corner. refbuf is now among its cells.
