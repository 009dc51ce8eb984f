# div: no operating point at ff, -40 C

At the ff corner (FF models, 0.735 V, -40 C) the transient's operating point failed and every node of the divider bench came out as NaN, while tt and ss solved at once. Gmin and source stepping both failed. A small test showed the same failure for a node whose only DC path is a device that is off, which the TSPC stages and the stacked gates have in numbers (stack nodes and floating outputs). At -40 C the off current of these devices is too small for the solver to pin such nodes. Adding `.option rshunt=1e10` to the deck fixes it, and the 70 pA it can draw at full swing does not move any figure of the divider. Any deck that contains the divider and runs at ff needs the same option.
