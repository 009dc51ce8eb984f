# div: the ff run at N = 16 stopped at a 5 ps step cap

With the divider bench's step cap raised from 2 to 5 ps to save CPU, the clean-clone sign-off run of commit 72c87ac stopped its ff case at N = 16 and 4.0 GHz at 4.62 ns ("timestep too small", node ph1), so the row div_count had no value at ff. The tt case at 5 ps had agreed with 2 ps within 0.7 ps. The cap is back at 2 ps, and `signoff sim signoff/mdll.toml div` on the same circuits then gave 0 count errors at ss and ff (sel margins 39.3 / 32.5 ps and 54.1 / 19.9 ps), for about 50 s more CPU a corner.
