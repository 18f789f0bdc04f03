# hogpulse

hogpulse is a BPSK impulse-radio UWB transmitter IP for the 3.1 to 5.1 GHz band on IHP SG13G2 at 1.2 V. It is hand-written SPICE on sg13_lv devices. Each rising clock edge fires one pulse into a 50 ohm antenna, at up to 100 Mpulse/s, and the data bit picks its polarity. Two gate-built kicks, half a tank period apart, drive four push/pull combiner units into a parallel LC tank. Data 1 pulls first and pushes second, data 0 the reverse, so both polarities are made by the same devices. A MOS resistor across the tank sets its loaded Q from the analog `width` pin, which trades pulse width against bandwidth, and a cap_cmim bank trims its frequency from `cap3` to `cap0`. A cascoded common-source buffer, switched on only around each pulse, drives rfout through a choke and a third-order high-pass match. The technique follows "A 16.3 pJ/pulse low-complexity and energy-efficient transmitter with adjustable pulse parameters" (section 2).

```
 clk  --+--> [ impulse_generator ] --kick_up_b, kick_down--> [ combiner ] --+--> tank
 data --|--> [ flip-flop, kicks  ]                            ^ amp1, amp0   |
        |              | fire                                               +-- tank coil to vmid
        +--> [ onoff_control ] --window--+                                  +-- cap_bank (cap3..cap0)
                                         |                                  +-- tunable_resistor (width)
                                         v                                  |
                         [ output_buffer: common source + cascode ] <-------+
                                         | drain
                                         +-- choke to vdd
                                         +--||--+--> rfout
                                     series MIM |
                                                +-- shunt coil to vss
 iref --> [ bias ] --> starve bias, combiner bias, buffer bias, vmid
```

## Ports

| Pin | Direction | Description |
|---|---|---|
| clk | input | Pulse clock, up to 100 MHz. The rising edge fires one pulse. High and low times at least 2 ns each. |
| data | input | Polarity. Stable from 1 ns before to 1 ns after the rising clock edge, which captures it. Data 1 gives a pulse whose first half-cycle after the kick (the first excursion past 10 % of its peak) is positive at rfout, data 0 a negative one. |
| iref | input | 10 uA reference current into the pin. It sets the starve delays, the charge per pulse and the buffer bias. |
| amp1, amp0 | input | Amplitude code. 01, 10 and 11 drive 2, 3 and 4 combiner units. Static. |
| cap3 to cap0 | input | Tank capacitor trim, binary, cap3 is the MSB. Static. |
| width | input | Analog, 0 V (narrow pulse) to vdd (wide pulse). |
| rfout | output | Into 50 ohm, through the pad's ESD pair and 80 fF. |
| vdd, vss | supply | 1.08 to 1.32 V. |

The tank coil (2.0 nH), the choke (3.4 nH) and the shunt coil at rfout (2.6 nH), each of Q 12 at 4.1 GHz, are lumped and sit outside the core. `hogpulse` ties every block's supply to vdd. Inside it, `hogpulse_core` brings the supplies of the bias, the impulse generator, the on/off control, the combiner and the output buffer out on pins of their own, so that a testbench can meter each block.

## Results

All figures come from the schematic, with estimated wire loads and no layout, in the run `signoff run signoff/hogpulse.toml` of this revision (build/signoff/hogpulse/spec/table.md). The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -40 C), sf and fs (1.2 V, 27 C). Rows that are not met are listed in signoff/pending with their reasons.

The pulse bench trims each corner on its own (capacitor code for a centre nearest 4.1 GHz, then width for a 1.6 GHz band) and measures every amplitude code at that width and at width 0 V. Band edges are the worst over the codes and both polarities.

| Figure (pulse bench) | Unit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| Capacitor code |  | 4 | 0 | 15 | 5 | 3 |
| Width setting | V | 0.79 | 0.84 | 0.78 | 0.86 | 0.71 |
| Lower -10 dB edge, wide | GHz | 3.23 | 3.13 | 3.21 | 3.23 | 3.23 |
| Upper -10 dB edge, wide | GHz | 4.96 | 4.88 | 4.93 | 4.96 | 4.97 |
| Bandwidth, wide, worst code | GHz | 1.57 | 1.59 | 1.56 | 1.57 | 1.58 |
| Bandwidth, narrow, worst code | GHz | 1.19 | 1.24 | 1.05 | 1.14 | 1.22 |
| Peak-to-peak, code 11 | mV | 425 | 284 | 464 | 399 | 445 |
| Asymmetry, code 11 | % | -1.8 | -1.9 | -4.3 | -2.3 | -1.6 |
| Asymmetry, code 10 | % | -1.8 | -0.7 | -4.7 | -2.1 | -1.7 |
| Asymmetry, code 01 | % | -2.0 | -0.4 | -4.8 | -2.2 | -1.6 |
| Common part under the peak below 1 GHz, worst code | dB | 46 | 46 | 46 | 46 | 47 |

The low-frequency estimate (`lf_common_db` from the pulse bench) is how far the part common to a data-1 and a data-0 pulse (their sum) lies under the pulse's peak spectral density below 1 GHz. It stands in for the model's PSD row until the model exists, and is reported here, not bound.

| Row | Limit | Result | Bench and corners |
|---|---|---|---|
| Bits right, 32 PRBS7 bits at 100 Mpulse/s | 32 | 32 | prbs, tt |
| Energy per pulse, bias and reference included | at most 25 pJ | 23.4 pJ | prbs, tt |
| Bits right, burst 110100 | 6 | 6 at every corner | burst, all five |
| Bits right with clk high for 2 ns and for 8 ns | 6 | 6 at every corner | duty, all five |
| Worst pulse's peak-to-peak against its reference, clk high 2 ns and 8 ns | within 10 % | -2.3 % worst (ss_hot) | duty, all five |
| Asymmetry, mean and 3 sigma over fixed-seed samples | within 6 % | mean -2.4 %, sigma 4.8 %, so -16.8 to +12.0 % over 29 samples; sample 29 lost its operating point (not met, pending) | mismatch, tt |
| Capacitor code at least one step from either end (project row) | 1 to 14 | 0 at ss_hot, 15 at ff_cold (not met, pending) | pulse, all five |
| Random-data PSD below 1 GHz, model agreement | | not built (the model comes later) | |

The mismatch, prbs, burst and duty decks run with fixed trims of capacitor code 1 and width 0.71 V, which the pulse bench chose at tt in the run before the last change to the kick generator. It now picks code 4 and 0.79 V at tt.

## Known gaps

- The asymmetry row is not met. The nominal asymmetry is small (-1.6 to -4.8 % over the corners), but the kick generator's ramps and drivers spread it to a sigma of 4.8 % over the samples. Before the last change to the kick spacing the sigma was 1.4 % (28 samples, with the earlier trims of code 7 and width 1.2 V), so the ramp mirrors and switches are the first place to look.
- The kick widths still follow the process (92 ps at ff_cold to 170 ps at ss_hot), so the pulse centre moves and the capacitor code runs to the ends of the bank at ss_hot and ff_cold. The lower band edge at ss_hot is 3.13 GHz, close to the 3.1 GHz limit.
- In the prbs run every slot is decided right, but the correlation of a slot with the reference pair is only about 0.5, so the pulses of a stream differ in shape or timing from the reference pair's.
- One mismatch sample in 30 loses its operating point (doc/failure_operating_point.md).
- Nothing has been drawn or extracted yet, and the real-number model does not exist yet.

## Set-up and use

The project needs ngspice and the sign-off tool `signoff` on PATH, and the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk). On a fresh machine:

    make setup pulses     # one data-1 and one data-0 pulse per code at tt, plotted to doc/pulses_tt.png
    make test             # pytest, then signoff run signoff/hogpulse.toml

`signoff` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. The test command also accepts SIGNOFF OPEN, which means that every failure is on the pending list, and it prints that list first.

## Benches

| Bench | Kind | What it prints |
|---|---|---|
| pulse | command (benches/pulse.py) | Per corner: the cap code nearest 4.1 GHz, the width for a 1.6 GHz band, then per amplitude code the band edges, wide and narrow bandwidths, peak-to-peak, signed asymmetry and the low-frequency estimate |
| mismatch | deck | Per sample: peak-to-peak of a data-1 and a data-0 pulse at each code, and the worst code's signed asymmetry |
| prbs | deck | 32 PRBS7 bits at 100 Mpulse/s at tt: bits right and energy per pulse |
| burst | deck | 110100 at every corner: bits right |
| duty | deck | 110100 with clk high for 2 ns and for 8 ns: bits right and the worst pulse's peak-to-peak against its reference |

A slot's bit is decided by correlating it with a data-1 minus data-0 reference pair from a separate run at the same settings. The reference's own sign is fixed by its first half-cycle after the kick, and every slot must also reach half the median peak-to-peak of its run. Bench data is valid only from 1 ns before to 1 ns after each clock edge and carries the opposite bit outside that window, so a transmitter that samples data late sends the wrong polarity.

## Documents

- doc/pulses_tt.png: one data-1 and one data-0 pulse at each amplitude code at tt, from `make pulses` (mismatch deck, nominal sample, code 1, width 0.71 V, schematic), with asymmetries of -1.4, -1.2 and -1.4 % at codes 11, 10 and 01
- doc/design_review.rst: the review findings and the runs that cover them
- doc/tank.md: the capacitor bank and the tunable resistor
- doc/failure_*.md: design failures met on the way, with cause and fix
