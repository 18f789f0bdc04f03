# Capacitor bank loss from one pull-down per unit

When the bank was rebuilt from one repeated unit, the first unit carried its own 120 kohm rhigh drain pull-down beside its gate feed, so the bank had fifteen pull-downs instead of four. A lone copy of the bank driven at 4.1 GHz (tt, schematic) then gave 40 kohm at code 0 against 114 kohm before. Each rhigh hangs on a swinging drain and loads it through its own distributed capacitance, so the loss grows with the count and not with the resistance.

The pull-downs are now one per bit again, with the drains of a bit's units joined on a shared bus. The gate feeds stay one per unit, which costs less because the gate follows the drain. The same lone copy gives 94 kohm at code 0 on the schematic and 123 kohm on the extracted block.
