# acqcmp dead zone from the switch order

With the enabling switch next to the current source and the blocking switch next to the integrator, an UP pulse of 12 ps moved the integrator by about a third of I·e/C. The node between the two switches sat at the integrator voltage while idle, so the current only reached the integrator after that node had charged, which cost about 6 ps of every window. Swapping the order puts the blocking switch (gate dn on the charge side, up_b on the discharge side) next to the source, so the middle node is precharged to a rail while idle. The response is then close to linear through zero (about 1 mV per ps and cycle at tt for 10 to 20 ps edges), and the charge of the middle nodes during the reset overlap cancels between the two sides.
