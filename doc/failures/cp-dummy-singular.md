# Pump and comparator dummies make the operating point singular

A deck with the PFD loaded by the charge pump and the acquisition comparator stopped in the bench runner, because ngspice reported a singular matrix at the operating point (nodes n.xcp.ndndum#t, n.xcp.nupdum#t, n.xacqcmp.nndmy1#t and n.xacqcmp.nndmy2#t). The transient itself ran to its end after gmin stepping. The cause is the one seen on the ring's first dummy load: the half-size dummies Nupdum and Ndndum in cp, and the dummies in acqcmp, have drain and source on the same net, so the internal nodes of those BSIM-CMG devices have no defined voltage. The project's runner rejects any log with a singular matrix, so every deck that contains cp or acqcmp fails there whenever the operating point takes that path. The fix used for the ring applies: give each dummy a regular connection (an inverter with a private output, or a device with a defined drain voltage) of the same gate load. The PFD sign bench therefore loads up, up_b, dn and dn_b with wire capacitance only.
