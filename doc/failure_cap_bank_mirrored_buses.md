# Drain buses crossed in the mirrored row

The first layout failed LVS with the drains of bits 0 and 3, and of bits 1 and 2, merged. Row 1 is row 0 turned over about the shared drain buses, and its drain stubs were drawn through the same mirror as the rest of the row. The buses themselves are not mirrored, so every stub in row 1 landed on the bus of bit 3 minus its own.

The stubs of row 1 are now drawn to the bus heights of row 0, and LVS matches all 50 devices and 6 ports.
