# PFD reset delay spread like gate delay although its stage was starved

After the balanced set gate, the reset overlap at zero error on the pump bench's slope decks was 24.5 ps at ss and 15.1 ps at ff, and the ±5 ps copies at ff read 13.7 and 14.1 ps. The starved stage (setn to rdl) took 11.6 ps at ss and 7.1 ps at ff, a spread of 1.64, as wide as that of the gates around it. Its 2-fin switch Nrdn is driven by setn, whose rise through the set gate's series pull-ups takes about 10 ps at ss, so the fall of rdl followed that edge and not the starving current. The drop across the half-on switch also held rds near 0.11 V at 125 C, too low to keep the starving device in saturation.

The switch was widened to 12 fins, so rds follows rdl and the starving device sets the fall once setn is half way up. The starved stage then takes 9.9 ps at ss and 9.4 ps at ff, and the starving device went from 5 to 4 fins to centre the overlap.

The pump's charge slope through the PFD falls as the overlap grows, by about 1.6 µA (5 %) a ps at ff, because the slope is the pump's current at the end of the lagging pulse while the source-switched pump is still settling from its turn-on. Any overlap that meets 15 ps at ff therefore lowers the loop gain there. On the pump bench the overlap at ff rose from between 13.7 and 15.1 ps to between 16.0 and 17.2 ps, the charge slope at 0.30 V from 34.0 to 30.6 µA, and g at 0.30 V from 0.171 to 0.154, below the 0.17 that the loop needs. That is left to Icp or Cf. The overlap is longest at zero error, and at ss it is about 3 ps shorter at ±5 ps because the set gate is slower when both inputs arrive together.

Three other repairs were set aside. A 12-fin pulse-ending device on each flip-flop with a 20-fin reset driver kept the overlap within 16.7 to 21.7 ps at every corner, but the UP and DN charge slopes at ff were 21.6 and 34.2 µA. A 12-fin switch with a 3-fin starving device, 8-fin pulse-ending devices and an 8-fin set gate gave 18.4 to 22.1 ps at zero error, with UP and DN slopes 6 to 7 % apart at tt and a charge slope 6 % below the present one at tt. Output drivers of 16 fins on up, up_b and dn raised the charge slope at ff to 36.4 µA, but the UP and DN slopes at 0.30 V were 182 and 216 µA at ss and 78.0 and 71.0 µA at tt.
