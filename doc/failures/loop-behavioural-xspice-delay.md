# Behavioural loop: XSPICE flip-flop delays

In the first behavioural loop UP rose 1 ns after its reference edge. The XSPICE `d_dff` and `d_tff` models
add their own `rise_delay` and `fall_delay` (1 ns by default) after `clk_delay`, and only `clk_delay` had
been set. Both output delays are now set to 1 ps in every flip-flop model of the deck.
