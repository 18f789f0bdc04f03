# Real-number model

The model (model/hogpulse.sv) sends one pulse per rising clk edge. The pulse is s D(t) + C(t), where t is the time since the edge, s is +1 for data 1 and -1 for data 0, D is the part that changes sign with the data and C the part common to both polarities. Each part is a short sum of damped oscillations,

    a exp(-(t - t0)/tau) cos(2 pi f (t - t0) + phi)   for t >= t0,

one set for each amplitude code (11, 10, 01). Pulses that still ring add up, and rfout is updated every 25 ps. Code 00 is not an operating code and raises an error, as does an unknown data or amp at a clock edge.

## Where the parameters come from

The model bench (benches/model.py, bench `model`, every corner) fits the parameters at its own corner before it runs the model.

1. It runs the mismatch deck (benches/mismatch.sp) on the whole transmitter at the corner's trims, through the sign-off tool's header and netlist. The deck sends the stream 010 at 100 Mpulse/s at each code. Slot 1 (data 1) and slot 2 (data 0) are the steady pair. Slot 0, the first pulse after the operating point, is not used.
2. It splits each pair into D = (up - down)/2 and C = (up + down)/2 on a 10 ps grid from 1.5 ns before the clock edge to 8.5 ns after it.
3. D starts at the kick, 30 ps before |D| first passes 1 % of its peak. A matrix pencil of order 8 on the 3.5 ns after the kick gives the tank's poles (three or four damped oscillations, 3.3 to 4.4 GHz and one near 12 GHz at tt), and least squares with the sum held at zero at t0 gives their amplitudes and phases.
4. C comes in three groups that start when the buffer's window opens (window node above 5 % of vdd), at the kick, and when the window closes (window node under 95 % of its plateau for the last time), each 30 ps early. The first group's poles come from a matrix pencil on C before the kick (the output network ringing), the second adds poles of what the first leaves after the kick to the tank's poles, and the third adds poles of what is left after the close to the first group's. Poles that decay slower than 1.5 ns are dropped, since they would outlive the slot.
5. All the common part's amplitudes are solved together, and the solve also holds C's Fourier transform at 100 to 900 MHz to the transistors'. Without those rows the lines below 1 GHz, which come from parts of C some 60 dB under the pulse, came out up to 10 dB high, and lf_reject would have been wrong by that much.
6. The terms go to model_parameters.txt in the run folder (one line per term: code, part, t0, a, f, tau, phi), which the model reads at time zero.

Then Verilator builds the model and its testbench (model/testbench.sv), and the testbench drives 4096 PRBS15 bits (seed 0x2A5B, 48.5 % ones) at 100 Mpulse/s, once per code. Icarus runs the same sources and gave the same rfout within 1e-14 V on 64 bits, but it needed 13 s for those 64 bits, so the long runs use Verilator (3.5 s per code). The pytest cases in tests/test_model.py run the model in Icarus against its own equation on a few bits, with both polarities, overlapping tails, garbled parameter files and code 00.

## Figures

The CI run of 648646c gave lf_reject 30.5, 29.6, 33.4, 29.9 and 32.4 dB (tt, ss_hot, ff_cold, sf, fs) against 30.6, 30.4, 32.7, 30.5 and 32.1 dB from the pair, a peak-to-peak error of 2.75 % at worst (fs), and at tt an agreement correlation of 0.997 with a worst peak-to-peak error of -2.3 %. The planted fault of the output series capacitor took lf_reject to 1.5 dB at ss_hot and 8.4 dB at ff_cold in scratch runs, and the CI run's fault check caught it.

All from the model unless the name says pair or agreement.

| Figure | Definition |
|---|---|
| lf_reject_db | Welch PSD over the 40.96 us stream, Hann window with 1 MHz equivalent noise bandwidth, peak bin over the highest bin below 1 GHz (DC and its main lobe left out), worst code |
| line_db, line_ghz | At every multiple of 100 MHz up to 10.6 GHz, the line's bin over the median of the bins within 10 MHz, less the two nearest on each side; worst line and code, and its frequency |
| line_band_db | The same over the lines from 3.1 to 5.1 GHz |
| vpp_error_pct | Mean peak-to-peak of the model's data-1 (and data-0) pulses over the first 256 bits at code 11, against the transistors' steady pulse of that polarity; the larger error in magnitude (vpp_error_signed_pct keeps its sign) |
| lf_reject_pair_db, line_pair_db | The same bits made of the transistors' steady pair alone, one pulse a slot, with no fit in between |
| agreement_correlation, agreement_vpp_pct | tt only: the first 16 bits of the prbs bench's PRBS7 stream on the whole transmitter (162 ns) against the model driven by the same bits, per slot after the first; worst correlation over 9 ns from the clock edge, and worst peak-to-peak error |

The pair figures check the fit on what the rows depend on. The model's peak-to-peak row alone cannot see C, because a model with no common part at all would still pass it.

## What the model assumes

Each pulse in a random stream is taken to be the steady pulse of its polarity, whatever came before it. That is close but not exact. In the 32-bit prbs run at tt a pulse that follows one of the same polarity comes about 2 ps early and differs from the pair's pulse by about 6 % rms (correlation 0.998), and the pulse size drifts by up to 0.8 % over the 32 slots, because vmid settles over about a microsecond (Known gaps in the README). Below 1 GHz the common part taken from that stream lies within 0.6 dB of the pair's. These figures come from the review of the model plan (doc/design_review.rst, M5) on the CI run of 2ab7e9b.

## Limits of the fit

The common part is fitted within 20 to 30 % rms at tt, where it is 3 % of the pulse, so the model's in-band lines are good to a few dB only. The model's D also has far more content below 100 MHz than the transistors' (about 65 dB at 100 MHz), which does not move lf_reject, because the common part's lines lie 10 dB or more above it, but it does move the line heights below 1 GHz, where the continuum is that content. The model's worst line lies at 8.4 to 10.1 GHz, around the pulse's second harmonic, which the output buffer makes alike for both polarities, so it is part of C and comes out as lines about 30 dB over the continuum there. The pair alone puts its worst line below 1 GHz, where the model's continuum is too high. In band the model's lines stand 3.6 to 4.3 dB over the continuum. The stretch row is printed and missed at every corner.
