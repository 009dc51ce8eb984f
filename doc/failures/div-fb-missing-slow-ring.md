# div: no fb edge when the injected ring runs slow

The model bench measures the period that the loop sees by running the ring, DAC and V-to-I at a fixed code and vctrl with the live reference and the divider at N = 16, and reading fb against rpfd. At tt with code 0xA0 at 0.40 V the free-running ring runs at 3.79 GHz, 16 periods take about 224 ps longer than a reference period, and over 47 ns fb never rose above 0.05 V. sel rose 0.65 ns after rpfd and only about 90 ps before the rising ph5 edge that it gates, so the NOR of ph5 and sel_b gave a runt. A ring slowed by the 20 C step above tt at the in-situ code gave no fb either, while a ring 0.5 % slow (fb 19 ps late) and rings up to 155 ps fast gave clean fb edges.

With no fb the tri-state PFD keeps UP high after rpfd, so the pump and the comparator still see the right sign, and the search on transistors from 0x800 (README, acquisition on transistors) stepped up correctly from a slow band. The PFD error of such a cycle is not a measure of the period, though. The model takes the error of a slow ring at its full value up to one reference period, which keeps the sign and the size of UP, and the model bench aims its in-situ run 2 % fast so that fb is present. No change to the divider is made here.
