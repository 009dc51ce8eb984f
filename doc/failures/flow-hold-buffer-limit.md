# Logic flow: hold repair stopped at the buffer limit

The first run of the logic through the flow stopped in clock tree synthesis with RSZ-0060 (maximum buffer count reached).
At the fast corner every one of the 56 registers missed hold by up to 12 ps, and repair_timing had inserted 122 hold buffers, about a third of the logic, while chasing a 30 ps hold margin.
The cause was a single clock uncertainty of 50 ps in the constraints, which applied to hold as well as setup, on top of the flow's own hold margin.
The constraints now give 100 ps for setup and 20 ps for hold, and the flow's hold margin is 10 ps.
The hold repair then needed no buffers, and the routed logic has 16 ps of hold slack at the fast corner with the 5 % derate.
