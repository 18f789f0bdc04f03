# Raw file test cases

Every file here is generated. The good raw files are written by ngspice-45 from the two decks in this folder, and the damaged copies are made from them by a script.

| files | made by |
| --- | --- |
| `rc_binary.raw`, `rc_ascii.raw` | `ngspice -b rc_tran.sp` |
| `rc_plots_binary.raw`, `rc_plots_ascii.raw` | `ngspice -b rc_plots.sp` |
| `empty.raw`, `bad_*.raw` | `python3 make_bad_copies.py` |

Run the commands in this folder, the decks first. `rc_plots.sp` appends four plots (op, dc, ac, tran) to each file with `set appendwrite`, and it removes the old files first so that a rerun does not append a second set.

`rc_tran.sp` is an RC low-pass (1 kOhm, 1 pF) driven by a 1 V step at 1.001 ns, so v(b) is 1 - exp(-(t - 1.001 ns)/1 ns). `rc_plots.sp` is a divider of 1 kOhm over 3 kOhm with 1 pF across the lower resistor, fed by 1 V, so v(b) is 0.75 V at DC and i(vdd) is -0.25 mA.
