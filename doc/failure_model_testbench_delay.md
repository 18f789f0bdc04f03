# Model testbench that never finished

The first model testbench set data half a slot before each clock edge and waited 2 ns minus half a slot before the first one, which is -3 ns. Both Icarus and Verilator took the negative real delay as a very long one, so no clock edge ever came, and the sampling loop, which ran until the last bit was sent, wrote rfout every 25 ps until the disk was full (77 GB in two scratch runs).

The clock process now waits the first edge's own time before the first edge and half a slot before every later one, and the sampling loop stops with an error after 20 million samples (about 12,000 bits), whatever the bits file holds.
