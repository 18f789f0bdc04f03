# Starve bias left floating

The first full-circuit run at tt fired the kick about 2.9 ns after the clock edge instead of 1.5 ns, and the window of one slot stayed open into the next. vsn sat at 0.35 V. The iref diode in the bias block was drawn on node iref while the starve gates hung on vsn, which had only its decoupling capacitor, so the starved delays ran on leakage. vsn now joins the diode through a small rppd (about 600 ohm), which with the 2 pF on vsn also filters the pin. After the fix the kick comes 1.56 ns after the edge and the window closes before the next slot (tt, schematic, one slot of the mismatch deck run by hand).

# Timestep too small after a rerun

With `tran 2p ... 0 2p` the second and third transients of a deck (after alterparam and reset) stopped with 'timestep too small' at the clock's falling edge in 28 of 30 mismatch samples. A maximum step of 1.9 ps, just under the step, ran all three codes. One sample of 30 still fails its operating point; it is left in as a failing run.
