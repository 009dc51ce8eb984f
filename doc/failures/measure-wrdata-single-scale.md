# wrdata reader mislabelled columns when it also accepted a single time column

The reader first accepted both wrdata layouts, one time column per vector and the wr_singlescale layout with one time column in all.
A test that passed three names for a file of two paired vectors did not raise, because four columns also fit three vectors under one time column.
The columns were then labelled as time, v(out), time and v(ref), so a time column would have been measured as a signal.
Without a header line the two layouts cannot be told apart.
The reader now accepts only the paired layout, checks that every time column matches the first, and raises on any other column count.
