# Ring dummy load with every terminal on one rail

The first dummy load on refd was a PMOS and an NMOS whose drain, source and bulk were tied to their own rail, so only the gate saw refd. ngspice reported a singular matrix at the internal drain node of both devices and fell back to gmin stepping on every operating point. The BSIM-CMG internal drain node has no path that fixes its voltage when drain and source are the same net and the channel is off. The dummy is now an inverter of the mux input sizes with its output on a private net (dummy), which gives the same gate load and a regular matrix.
