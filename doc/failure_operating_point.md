# Operating point lost at sf

After the double-kick generator and the cascoded buffer went in, one pulse-bench run at sf (capacitor code 5) and one mismatch sample at tt stopped before their first time step. Gmin and source stepping both failed, and the transient's own start then failed on the ESD diode at rfout with 'timestep too small'. The circuit holds two bistable latches (the data flip-flop and the window latch) and several nodes that are tied to the rest only through capacitors or off devices while the window is closed, so the Newton iteration has nothing to pull those nodes to a value.

The sign-off options now carry rshunt=1e12, a 1 Tohm resistor from every node to ground. It draws 1 pA at 1 V, far under any leakage in the circuit, and the failed sf deck ran through with it. It is not a full cure: in the next whole run, one of the 30 mismatch samples at tt (sample 29) still lost its operating point, and the mismatch row reports it as a run with no value.

Later, with the history-free starve bias and the drawn bank, the whole-range trim search at sf lost its operating point again at capacitor code 0: gmin and source stepping both failed. Both latches are bistable and nothing in the circuit prefers one state at DC, so the homotopy can stall between them. The bench fixture now gives .nodeset values for the flip-flop (master low, slave high, q low) and the window latch (run low), the state they hold with clk low and the window closed. The failed sf deck then converged in dynamic gmin stepping (scratch rerun of the saved deck). The nodesets only guide the first Newton iterations and do not hold the nodes. rshunt stays in the sign-off options until a whole 30-sample mismatch run has shown every sample converging without it, which has not been run.
