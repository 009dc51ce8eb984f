# Acquisition run ended by the bench time-out

`make acquire` first ran through `signoff sim signoff/mdll.toml`, so it inherited the loop bench's time-out of
100 minutes. At the loop's pace of 7 to 8 ns of simulated time a minute at tt, the tool ended the run at 728 ns
with no figure, and the decisions were lost with it because Icarus buffered the trace until exit. The
acquisition run now goes through `benches/acquire.toml`, which includes the sign-off configuration and raises
the patience to 4, and the co-simulation wrapper flushes each trace line so the log shows every decision as
it is made. The sign-off configuration and its time-out are unchanged.
