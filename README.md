# hogpulse

hogpulse is a BPSK impulse-radio UWB transmitter IP for the 3.1 to 5.1 GHz band on IHP SG13G2 at 1.2 V, hand-written SPICE on sg13_lv devices. Each rising clock edge fires one pulse into 50 ohm and the data bit picks its polarity. A gate-built impulse of about 110 ps kicks a parallel LC tank through four push/pull combiner units, a MOS resistor across the tank sets its Q (pin width), a cap_cmim bank trims its frequency (cap3 to cap0), and a windowed common-source buffer drives rfout through a third-order high-pass match. The technique follows "A 16.3 pJ/pulse low-complexity and energy-efficient transmitter with adjustable pulse parameters" (section 2).

```
 clk, data -> impulse_generator -> combiner -> tank (coil, cap_bank, tunable_resistor) -> output_buffer -> rfout
                   |                                                                        ^
                   +--------------------> onoff_control (window) ---------------------------+
 iref -> bias (starve, combiner and buffer bias, vmid)
```

## Results

This is a first cut. Figures below come from the schematic at tt (mismatch deck, nominal sample, `signoff sim signoff/hogpulse.toml mismatch --corner tt --samples 0`). Every other row is still open and listed in signoff/pending.

| Figure | Value | Run |
|---|---|---|
| Vpp at code 11, data 1 / data 0 | 169 / 171 mV | mismatch deck, tt, schematic |
| Asymmetry at codes 11, 10, 01 | -0.8, -8.5, -18.5 % | mismatch deck, tt, schematic |

## Set-up and use

    make setup pulses     # simulates one data-1 and one data-0 pulse per code at tt and plots them
    make test             # pytest, then signoff run signoff/hogpulse.toml

The project needs the sign-off tool `signoff` (and ngspice) on PATH. Only a last line of SIGNOFF PASS is signed off; the test command also accepts SIGNOFF OPEN, where every failure is on the pending list.
