# Pump bias replica pushed out of saturation by a level-shifting follower

The first replica bias branch fed a copy of the ring's vbn current through a PMOS mirror into a quarter-size copy of Ndncs and Ndnsw, and an NMOS source follower (2 fins, super-low Vt, biased by a 1-fin copy of vbn) tied the replica's gate below its drain, so that the drain would sit near the middle of the lock window. The follower's gate-source voltage was 0.29 V at tt, so the replica drain rose to 0.66 V, the mirror's PMOS output was left with 40 mV across it, and Icp came out at 33 uA instead of about 100 uA. The follower was removed and the replica is now a plain diode (gate on drain). Its drain sits at 0.47 to 0.49 V over the corners, inside the lock window, because the replica's own gate voltage with the switch drop is already there.
