# Ring: the reference level moved the ring period through the mux

With sel held on the ring branch, the ring still ran at a period that followed the reference. At tt on isum 850 uA (schematic with junction areas, divider in reset, reference through refbuf and 500 Ohm) the period was 264.01 ps while the reference was high, 264.55 ps while it was low, 262.41 ps in the period holding the falling edge and 264.65 ps in the period holding the rising edge. The replica stage copied both reference edges onto refd_inj. The mux's reference pair (96 fins each) has its drains on ph1, so the level of refd_inj chose which of the floating nodes between the pair and the select devices hung on ph1, and each edge of refd_inj coupled into ph1 through the gate-drain capacitance of the pair.

The injected replica stage is now a starved NAND of ref_inj and sel_d, sel delayed by two inverters, so refd_inj stays high outside the sel window and moves only for the injected edge. The compared replica stage is the same NAND with the gate input tied high, so both copies keep the same falling edge. In the same run the periods are 264.70, 264.92, 264.67 and 265.13 ps (spread 0.46 ps against 2.24 ps). The remaining step comes from the compared replica and refbuf, which still switch at both edges.

With the divider injecting at N = 16 on isum 960 uA (ring waiting for every reference edge, cycles of 4.000 ns), the free periods after the falling edge were 0.65 ps longer than those before it, and the period holding the edge 1.0 ps longer. The gated stage brings these to 0.25 ps and 0.2 ps.
