Design review
=============

The plan was reviewed twice before design work, by hand calculation on the specification and the plan alone, with nothing simulated. The first review found R1 to R9, and the plan was fixed for each of them before the first circuit. The second review found C1 to C3, which were taken into the first circuit. The first circuit was then reviewed as netlists and waveforms, which found F1 to F7. F8 to F12 were found while mending them. The real-number model's plan was changed to fit the model to the whole transmitter's steady pulses at each corner instead of assembling it from block runs, because the common part that carries the lines is a small difference between two whole-circuit pulses that no sum of block figures reproduces. That changed plan was reviewed before the model was built, on the transistor results of the CI run of 2ab7e9b with scripts of the review's own, which found M1 to M5. The review of the drawn core and the model found K1 to K4, L2 and X1, and the review of the planned kick path A1 to A5. The kick path's own plan (doc/kick_path.md) was then reviewed again, with simulations of the review's own on the scratch timing core and the new combiner gating, which found B1 to B7. Its first cut showed that a kick carried as a pulse is lost at the slow corners, so a second plan sends the kicks' edges to the combiner units instead. That plan was reviewed before it was built, with simulations of the review's own on its first scratch cut, which found E1 to E8. Neither plan is built, so most of those rows name what is planned and the pending row that holds the miss. The table gives each failing case, its severity, the fix, and the run or test that now covers it. Runs named for R1 to C3 are on the schematic; F1 to F12 and M1 to M5 name their own runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bits were judged against the difference of the first two burst slots, which are both ones, so a transmitter with swapped polarity could still score every bit.
     - blocking
     - Each slot is judged on its own, against a reference pair from a separate run (see C3). Data 1 selects the NMOS pull, so the first lobe at rfout is positive.
     - prbs and burst benches (bits_ok); pytest ``test_bits_right_inverted_stream`` and ``test_bits_right_swapped_polarity``
   * - R2
     - The worst peak-to-peak over all codes was held to the top-code row, so code 01 failed on a healthy circuit.
     - blocking
     - ``vpp_mv`` is printed at code 11 only; the other codes print under their own names.
     - pulse bench (``vpp_11_mv``, ``vpp_10_mv``, ``vpp_01_mv``)
   * - R3
     - The window closed 2.0 ns after the kick and shrank at ss_hot, which widened the narrow band past 1.3 GHz.
     - blocking
     - The kick delay and the window close come from one starved chain, and the window closes at least 3.0 ns after the kick.
     - pulse bench ``bw_narrow`` at every corner (1.24 GHz worst, ss_hot)
   * - R4
     - The buffer's current step through the choke is common to both polarities and makes spectral lines at multiples of 100 MHz.
     - blocking
     - Third-order high-pass output network and soft window edges.
     - pulse bench ``lf_common_db`` at every corner (46 dB worst); model bench ``lf_reject`` at every corner (29.6 dB worst, ss_hot, CI run of 648646c); the planted fault of the output series capacitor, caught by ``lf_reject``
   * - R5
     - The width NMOS sat between the tank and vmid, so its gate drive followed the tank swing and its damping depended on polarity.
     - blocking
     - The resistor is AC-coupled to the tank with its source at vss, and its gate is split to half the node swing.
     - block bench ``benches/blocks/tank.sp`` (conductance spread and kick asymmetry); pulse and mismatch benches per code
   * - R6
     - At ss_hot the combiner's drive and the buffer's gain both fall, giving 130 to 200 mVpp against 250.
     - blocking
     - Charge per pulse set from iref through current-source units, full-swing kicks, and a cascoded buffer with a 150 ohm drain load.
     - pulse bench ``vpp_mv`` at ss_hot (284 mV)
   * - R7
     - One unit of three at code 01 cannot meet the asymmetry row at 3 sigma.
     - serious
     - Four equal units give 2, 3 and 4 units for codes 01, 10 and 11.
     - mismatch bench, worst code per sample. Still open and listed in signoff/pending: the spread now comes from the kick generator's ramps and drivers rather than the units.
   * - R8
     - The shared buffer's square law makes a code-dependent systematic asymmetry.
     - serious
     - Source degeneration and a limited modulation depth.
     - pulse bench ``asym_*_pct`` per code (within 0.6 % of each other at every corner)
   * - R9
     - The bank switches' off capacitance cut the trim range from 13 % to about 8 %.
     - serious
     - A fourth bit, and the range budgeted with off capacitance counted.
     - block bench ``benches/blocks/tank.sp`` (range -15.3 to +13.4 % at tt); own row ``cap_code_margin`` on the pulse bench. Still open and listed in signoff/pending: the code lands on 0 at ss_hot and 15 at ff_cold, because the kick widths still move the pulse centre with the process (doc/failure_kick_spacing.md).
   * - C1
     - Data may change 1 ns after the clock edge, before the kick at about 1.5 ns that it selects, so a legal input sends the wrong polarity. Benches that changed data at mid-slot could not show it.
     - blocking
     - Data is captured by a transistor-level flip-flop on the rising clock edge and selects the kick side from its output. The bench data is valid only from 1 ns before to 1 ns after each edge, and carries the opposite bit outside that window.
     - prbs (32 of 32 at tt) and burst (6 of 6 at every corner) with that stimulus
   * - C2
     - A window built as clk AND NOT delayed clk depends on clock high and low times that the port never limits.
     - serious
     - The window is set by the rising clock edge and cleared by the close delay, so it does not follow the clock's falling edge. The port asks for clock high and low times of at least 2 ns each.
     - duty bench: burst 110100 with clk high for 2 ns and for 8 ns at every corner, 6 of 6 bits right and every pulse within 2.3 % of its reference pulse's peak-to-peak (own rows ``clk_high_*``)
   * - C3
     - A half-peak polarity threshold reads the wrong lobe when the second lobe nears half the peak, so a corner or width change can flip a decoded bit.
     - serious
     - Each slot is correlated with a data-1 minus data-0 reference pair from a separate run at the same settings, and the reference's own sign is fixed by its first half-cycle after the kick that passes 10 % of its peak. The benches run at the wide setting, where that is the port's first half-cycle; at the narrow setting at fast, cold corners the port's first half-cycle is under 10 % of the peak.
     - prbs and burst benches; pytest ``test_template_sign``, ``test_decide_bits_values`` and ``test_bits_right_*``
   * - F1
     - The kick delay depended on the pulse history. In a stream the first slots fired 43 to 58 ps early, a pulse after idle came 45 ps late against a steady one, and the benches' first-two-slot pairs showed a false lag between the polarities.
     - blocking
     - The starved stages take their gate voltage from a local, lightly decoupled diode in each timing block, their tails are driven high between pulses, and vmid is held by a 3 kohm divider (doc/failure_pulse_history.md). The benches measure steady pulses in a stream, and a first pulse after 200 ns of idle separately. The last 3.2 ps at ss_hot came from the window close, which kicks the kick delay's starve line up by about 35 mV only 3 ns before the next edge there. The window now closes earlier and that diode carries 40 uA.
     - pulse bench: own rows ``first_pulse_delay`` (within 3 ps), ``first_pulse_vpp`` (within 1 %), ``polarity_lag`` (within 5 ps) and ``polarity_sum`` (at least 20 dB), every corner. The sum is still missed and pending. Its common part lies in the first three half-cycles, where the two polarities' lobes differ by up to 12 ps, so the push and pull kicks still differ in shape.
   * - F2
     - The stream and mismatch decks ran at fixed trims that the pulse bench no longer chose.
     - serious
     - ``benches/trims.csv`` holds each corner's capacitor code and width, written by ``make trims`` from the pulse bench's whole-range search. Every bench reads it through ``benches/run_deck.py`` or the pulse bench. In CI the pulse bench checks only the table's neighbours, which gives the search's choice because the centre falls with the code and the bandwidth rises with width.
     - pulse bench: own row ``trim_table`` (0 when the table is the search's choice), every corner
   * - F3
     - The double kick's spacing ramp sets the excitation's frequency and is not trimmed, so the pulse centre moves far less with the capacitor code than the tank does, and the corner spread of the centre at one code is larger than the bank can trim.
     - serious
     - Not fixed. The wide setting now aims at 1.5 GHz, which keeps the band edges further inside the band. A smaller tank coil re-centred tt but widened the narrow band at ss_hot and was undone (doc/failure_narrow_band.md). Probe runs showed that half of the corner spread is the kick width, which follows the gate delays, and five attempts on scratch copies are recorded in doc/failure_kick_spacing.md. Kicks of about 100 ps from the ramps did not pass the combiner's push gating at ss_hot, and a shared inverter with a NAND2 per unit did pass them and cut the spread from 370 to 234 MHz at code 7. That gating, a new spacing and a re-centred tank are the next step and are not built.
     - pulse bench: band rows and own row ``cap_code_margin``, every corner
   * - F4
     - The asymmetry spread of 4.8 % sigma was nearly the same at every code of a sample, so its source is shared by all codes.
     - blocking
     - After F1 the mismatch bench measures a steady pair, but the spread stayed. The per-block budget (doc/mismatch_budget.md, 10 samples a block) puts almost all of it in the impulse generator's timing path: the ramp mirror's single 0.5u x 0.3u diode, the kick delay's starve diode and the width ramps. Growing the two diodes fourfold and twofold did not narrow the spread over 10 samples (attempts 2 and 3 in the budget). Not fixed.
     - mismatch bench, row ``asym``
   * - F5
     - Sample 29 of 30 and one pulse-bench run at sf lost their operating point.
     - serious
     - The testbench fixture gives .nodeset values for the two bistable latches (doc/failure_operating_point.md). rshunt stays in the sign-off options.
     - every bench's operating point at every corner and sample
   * - F6
     - 23.4 pJ at tt against the plan's 18.3 pJ, and above our aim of 20 pJ.
     - serious
     - The testbench fixture meters each block's supply, and the prbs bench prints each block's share. The output buffer takes about three quarters, and a lower buffer current widened the narrow band at ss_hot (doc/failure_narrow_band.md). The window first closed 3.9 ns after the kick at tt instead of 4.2 ns, which saved about 1.2 pJ of buffer charge, and now closes about 3 ns after it, where the wide pulse has fallen 41 dB below its peak and the narrow one 25 dB (CI run of 88ee9be at tt). That took the close delay's three ramp capacitors from 11, 11 and 5.4 fF to 5.4, 5.4 and 3 fF and brought the energy at tt from 22.8 to 19.7 pJ (CI run of 2a020a6, 19.9 pJ with the extracted combiner in 57615c5), with every band, bandwidth, peak-to-peak, lag and first-pulse row still met at every corner. The polarity sum at ss_hot, met at 20.0 dB before, fell to 19.0 dB in that run (it is pending at other corners) and is 21.6 dB with the extracted combiner. The stiffer vmid divider adds 0.6 pJ, and the 40 uA starve diode of F1 0.2 pJ.
     - prbs bench, row ``energy`` and figures ``energy_*_pj``
   * - F7
     - CI took 44 minutes and 300 core-minutes against an aim of 30 minutes and 150 core-minutes.
     - serious
     - Trapezoidal integration with trtol=1 and a 100 ps step limit, which keeps the step small only where the pulse rings (peak-to-peak within 0.1 % and band edges within 4 MHz of a 4 ps limit, scratch run at tt), shorter idle stretches, and a pulse bench that checks the table's trims instead of searching. That still took 190 core-minutes, because Magic writes each finger of the bank's fifteen switches as a device of its own (330 of the transmitter's 610 transistors). The whole transmitter now runs the drawn blocks' netlists with parallel fingers merged into one device with a multiplier (hogpulse/netlist.py, ``make extracted``), which halves every run. On the pulse bench at ss_hot every band, bandwidth and peak-to-peak figure agreed within 0.03 % with the unmerged netlist, and the timing figures within 0.7 ps.
     - the README's timing of the last whole CI run (44862bc: 14.5 minutes and 94 core-minutes on 8 cores)
   * - F8
     - At the crossings of the specification's ranges, ss at 1.08 V and -40 C misses the lower band edge (3.02 GHz in the first run, 3.08 GHz on the present circuit), because the bank runs out at code 0 there, and the polarity sum, lag and first-pulse peak-to-peak miss at some crossings. The narrow band misses there too (1.35 GHz in the first run, 1.305 GHz now).
     - serious
     - Listed, not mended. The band edge is the corner spread of F3 at its worst, and the other misses belong to F1 and to the push and pull kicks' shapes.
     - ``make crossings``, results in doc/crossings.md (run outside CI)
   * - F9
     - The combiner's push gating (a NOR2 with two PMOS in series) swallows a push kick shorter than about 130 ps at ss_hot, and the combiner's own kick bench gives far less push than pull charge at ss_cold.
     - serious
     - Not mended. It blocks shorter kicks (F3). A shared inverter and a NAND2 per unit passed 127 ps kicks at ss_hot in a probe run (doc/failure_kick_spacing.md, attempt E).
     - combiner bench ``kicks`` at the crossings (doc/crossings.md); pulse bench at ss_hot
   * - F10
     - The first pulse after idle came 3.2 ps late at ss_hot only.
     - minor
     - Probe runs with vmid held by an ideal source, and with 1 nF on vsn, vsp, vbn, vbp and vgbuf, did not move it, and the node voltages just before the clock edge pointed at the kick delay's starve line (see F1).
     - pulse bench, row ``first_pulse_delay``, every corner
   * - F11
     - Extracted inside the whole transmitter, the drawn combiner moved the polarity lag at ss_hot from -0.5 to -5.2 ps against the 5 ps row, and its 20.5 fF of tank wiring pulled the band down.
     - serious
     - A faster push chain did not help, because the cause was coupling between the push and pull chains, which loads them differently for the two data values. The routing keeps push and pull nets off neighbouring tracks, with the code selects between the kick inputs, which cut that coupling from 31.6 to 8.6 fF and put the lag at -1.7 ps. The bank's fixed capacitor gives back the tank wiring (doc/failure_combiner_wire_loads.md).
     - pulse bench, row ``polarity_lag`` and the band rows, every corner, combiner extracted
   * - F12
     - The combiner's push and pull charge row missed at 3 sigma on the drawn block (-6.2 to +14.6 %), mostly from the bias block's small mirrors xsn, xbnd and xin.
     - serious
     - Long mirrors with widths fitted to the old node voltages at tt, and the combiner's pull sources widened from 17 to 17.8 um to centre the row (-2.7 to +2.1 %). Two earlier attempts, which also doubled the push enable or moved vbn and vbp, met or nearly met the row but pulled the whole transmitter's lower band edge at ss_hot under 3.1 GHz (doc/failure_combiner_push_pull_spread.md).
     - signoff/combiner.toml, row ``push_pull_match``; pulse bench, every corner
   * - M1
     - The model's plan first fitted the common part C as three groups of three damped oscillations. On the transistors' pairs that missed C by 19 to 75 % rms and single lines below 1 GHz by 5 to 26 dB, and at ff_cold it read lf_reject 27.5 dB against 33.2 dB from the pair.
     - should fix
     - The groups now carry more poles (the tank's and the output network's poles shared between groups), and the solve holds C's transform at 100 to 900 MHz to the transistors'. The bench also prints lf_reject of the same bits made of the steady pair alone. Model against pair over the five corners in scratch runs of the model bench: 30.5/30.6, 29.6/30.4, 33.4/32.7, 29.9/30.5 and 32.4/32.1 dB (tt, ss_hot, ff_cold, sf, fs). C itself is still fitted only within 20 to 30 % rms at tt (doc/model.md, doc/failure_model_common_fit.md).
     - model bench, ``lf_reject_db`` against ``lf_reject_pair_db``, every corner; pytest ``test_pulse_fit``
   * - M2
     - The fitted differential part has about 65 dB more content below 100 MHz than the transistors', so the worst line that line_db names is at 8 to 10 GHz for the model and at 100 MHz for the pair.
     - minor
     - Not mended. lf_reject is not moved, because the common part's lines lie 10 dB or more above that content. The bench prints the worst line's frequency, the in-band worst line (``line_band_db``) and the pair's worst line. The lines row is a stretch row and is missed.
     - model bench, ``line_ghz``, ``line_band_db``, ``line_pair_db``
   * - M3
     - A PRBS7 stream repeats every 1.27 us, shorter than the 1.5 us Welch segment, which hides the lines. Unbalanced bits raise lf_reject by 3.5 to 6 dB, and the highest Welch bin reads about 1.5 dB over the continuum.
     - should fix
     - The model runs 4096 bits of PRBS15 (period 32,767 bits) from seed 0x2A5B, with 48.5 % ones (mean -0.03, against 2/sqrt(4096) = 0.031), printed as ``ones_pct``. The peak is still the highest Welch bin, as the specification's row reads, so lf_reject keeps that bias of about 1.5 dB, and the pair figure shares it.
     - model bench, ``ones_pct``
   * - M4
     - Neither the peak-to-peak row nor the prbs agreement sees the common part. A model with C scaled by 4 still passed them while its lf_reject fell to 19.7 dB.
     - should fix
     - The bench prints the pair's own lf_reject and line height beside the model's. That is reported, not bound.
     - model bench, ``lf_reject_pair_db``
   * - M5
     - A pulse that follows one of the same polarity comes about 2 ps early and differs from the steady pair by 6 % rms, so the model's assumption that every pulse equals its steady pulse does not hold exactly.
     - minor
     - Restated in doc/model.md with these figures. Its spectral weight is about 31 dB under the in-band continuum.
     - doc/model.md
   * - M6
     - The model's first testbench waited a negative time before its first clock edge, which both simulators took as a very long wait, so its sampling loop never ended and filled the disk.
     - blocking
     - The first edge waits its own time, and the sampling loop stops with an error after 20 million samples (doc/failure_model_testbench_delay.md).
     - model bench, every corner; pytest ``test_model``
   * - K1
     - The nominal asymmetry (-1.4 % at tt, +1.5 % at ss_hot) comes from the kick path. Push is formed by a NOR2 with series PMOS and pull by a NAND2, and the kicks differ by 5 to 11 ps in width at tt (figures of the review of the drawn core). Equal bench kicks into the combiner and tank still give -4.9 % at tt and -7.7 % at ss_cold on the tank (kick-pair bench).
     - blocking
     - Not built. The planned gating (one input inverter per side and a nand2 per unit and side) was tried in a scratch copy, where the pull side's extra inverter held the pull switch gate about 27 ps behind push at tt (22 ps in the review's own deck) until an always-on transmission gate per unit held push back (doc/kick_path.md). It does not pass kicks at ss_hot and ss_cold yet (B2).
     - kick-pair bench ``tank_asym_pct`` (reported) at every corner; asym row (pending)
   * - K2
     - The combiner's locked push-pull row ran its 30 samples at tt only. On the generator's own kicks push gives 0.198 pC against 0.284 pC for pull at ss_hot (-35.8 %), +19.1 % at ff_cold, +6.8 % at sf and -6.3 % at fs, and the net charge would move vmid by -56.7 mV at ss_hot and +28.3 mV at ff_cold once a stream settles.
     - blocking
     - New own rows in signoff/combiner.toml at all five of its corners: push against pull on the generator's kicks within 3 %, and vmid's settled shift within 10 mV, from the net charge and vmid's resistance to DC from two operating points. Both miss at ss_hot, ff_cold, sf and fs and are pending. The cause is in the source mirrors (doc/failure_combiner_mirror_lengths.md). The mend is not built.
     - combiner configuration, bench generator_kicks, rows ``push_pull_nominal`` and ``vmid_shift``
   * - K3
     - The kick spacing rested on femtofarads nobody drew: ramp_s has no capacitor, and 3 fF there moves the spacing from 115 to 148 ps.
     - serious
     - Not built. The planned core puts 25 to 125 fF of MIM on every ramp node and 3 fF of estimated wire on each timing node. The kick delay's and the close delay's ramps are still 5.4 to 11 fF.
     - pending (kick path)
   * - K4
     - The kicks, not the tank, set the pulse centre: 143 to 170 ps kicks overlap a 119 to 129 ps spacing at ss_hot, so the code runs to the bank's end, and at ss_cold the lower edge is 3.08 GHz and the narrow band 1.305 GHz.
     - blocking
     - ss_cold is now a signed-off corner, and its misses (band_low 3.0795 GHz, bw_narrow 1.3046 GHz, lag -7.05 ps, sum 12.8 dB, code 0) are pending. The planned charge-packet core keeps both widths at 0.87 of the spacing at every corner in scratch runs, which ends the overlap. It is not built.
     - pulse bench at ss_cold; cap_code_margin (pending)
   * - L2
     - The combiner's common centroid was broken by a tap in the PMOS source row, the switches had no dummies, the source nodes carried 18.5 to 10.9 fF, and a reordered array would pass LVS.
     - serious
     - Not built in the product. The redraw waits for the combiner's new gating.
     - pending
   * - X1
     - The crossings' misses at ss with 1.08 V and -40 C stood in doc/crossings.md only.
     - serious
     - ss_cold replaces sf among the whole transmitter's corners, so its rows are signed off and its misses pending. sf moved to the crossings of the whole transmitter (signoff/crossings/sf.toml), and the block configurations keep ss_cold as a crossing. The crossings were not run again.
     - the lock's corners; signoff/pending
   * - A1
     - Releasing the second kick from the tank's own swing needs about 6 ps from crossing to switch against about 100 ps of gates, and a 20 mV trip offset parts the polarities by 16 ps at code 01.
     - serious
     - Dropped. The spacing comes from charge packets instead (doc/kick_path.md).
     - doc/kick_path.md
   * - A2
     - An energy cap of 20 pJ left 0.1 pJ for the ramps' MIM.
     - serious
     - The change may use up to 21 pJ at tt. The first core's charge puts it at about 21.1 pJ (B7), so the ramps are to be slowed by current rather than grown in capacitance.
     - energy row and the per-block table
   * - A4
     - The asymmetry's first-order term lacked its omega^2/2 factor, and following the tank had no pass line.
     - minor
     - Factor restored in doc/kick_path.md. The pulse bench's spacing, width and skew rows come with the new generator and are pending until then.
     - pending
   * - A5
     - Moving sf out of the whole transmitter's corners would leave the corner where push and pull part most unsigned.
     - serious
     - sf and fs are corners of the combiner's configuration. Its 30-sample row still runs at tt only, and the new nominal rows run at all five.
     - combiner configuration, ``push_pull_nominal``
   * - B1
     - With identical kicks on both wires the planned gating left the pull switch gate 22 ps behind push at tt and 32 to 34 ps behind at ss_cold and ss_hot, and 15 to 25 ps wider, which with B5's spacing sigma would give an asymmetry sigma of 3.6 %.
     - blocking
     - An always-on transmission gate per unit in the push path brought the skew to 3.6 to 6.4 ps at tt, ff_cold and fs in the scratch transmitter. A splitter whose two branches are alike by construction is the next step. Not built.
     - doc/kick_path.md
   * - B2
     - At ss_hot and ss_cold the planned gating passes only 41 to 46 % of a 90 ps kick's charge, because the 24u/12u input inverters do not swing within the kick. In the scratch transmitter no pulse came out at either corner.
     - blocking
     - Not mended. The gating has to pass 90 ps at the slow corners before the generator can shorten its kicks.
     - doc/kick_path.md
   * - B3
     - The first charge-packet core did not cancel the threshold: its packets were still 52 to 60 mV from their ramp at the crossing, because precharge and packet holders overlapped the share.
     - blocking
     - The core is sequenced (holders released first, precharge off with the share, ramp current after it). Both widths then agree within 2 ps at six corners in scratch runs, but the spacing still spreads by 9 % (B4).
     - doc/kick_path.md
   * - B4
     - The spacing follows the ramp current's rise with supply: plus and minus 15 % between 1.08 and 1.32 V at tt, and up to 31 ps at the crossings.
     - serious
     - A cascoded or longer-channel ramp source is planned. Not built.
     - doc/kick_path.md
   * - B5
     - The first core's spacing has a sigma of 4.0 ps over 30 mismatch seeds.
     - serious
     - Sizing for about 1 ps sigma is planned, with a 30-seed spacing row. Not built.
     - doc/kick_path.md
   * - B6
     - The tank's half period at the chosen code is 121.2 to 122.5 ps at all five corners, so switching the ramp current with the capacitor code would correct the code twice.
     - serious
     - The spacing is to be held constant. The first cut's code fingers are dropped from the plan.
     - doc/kick_path.md
   * - B7
     - The first core's charge puts the energy at tt at about 21.1 pJ against the 21 pJ this change may use.
     - serious
     - The energy is to be recounted from the simulated core, with the time set by current rather than capacitance.
     - energy row
   * - E1
     - The second plan's first cut, ss_cold and ss_hot, code 11, data 0: the first (push) kick never reached mid-supply at its switch gate (4.3 fC against 15.3 fC as the second kick). The data select, from the slave latch's unit inverter, carried sixteen steering gates and moved by 0.1 V as edges passed.
     - blocking
     - The select is buffered for the steering gates. The later cut made kicks of both data at every locked corner.
     - Not in the product; pending row ``kick_path``
   * - E2
     - The same cut, ss_hot and ss_cold: the switch gates swung only to 0.35 to 0.56 V (push) and 0.71 to 0.95 V (pull), for 116 to 161 mVpp at code 11 against the product's 288 to 325 mV in the same deck.
     - blocking
     - Each push nand3 drives its switch gate itself, without the transmission gate. The later cut gave 339 mV at ss_hot and 359 mV at ss_cold (pulse bench, schematic, scratch trims).
     - Not in the product; pending row ``kick_path``
   * - E3
     - fs and sf: push and pull widths parted by +8.2 to +10.0 ps and -7.1 ps at the switch gates, because only the pull pulse passes an inverter after the nand3.
     - serious
     - Open. The later cut still parts them by -8.9 ps at ff_cold and -5.2 ps at fs.
     - Pending row ``kick_path``; the pulse bench's kick rows are planned with the kick path
   * - E4
     - At every locked corner the spacing missed half the tank's period by more than 5 ps (104.0 ps at ff_cold to about 132 ps at ss_cold), because it is vdd C / I with I from iref. At tt alone, MIM wcs and bcs move it by +11.7 and -11.6 ps, and 1.08 and 1.32 V by -8.0 and +7.2 ps.
     - blocking
     - The ramp sources are cascoded, so their current no longer follows the ramp voltage. The locked corners pair a low supply with wcs MIM and a high supply with bcs, so vdd C holds there. The later cut's spacing error was -4.3 ps at ff_cold and +7.5 ps at fs against the half period measured after the kicks. The crossings and a spacing trim are open.
     - Pending row ``kick_path``
   * - E5
     - Ten mismatch seeds at tt: spacing sigma 8.3 ps, widths 7.1 and 5.8 ps, push minus pull width 10 to 12 ps. Most of it is the sense inverters' threshold (sigma 4.2 ps with their mismatch off).
     - serious
     - Open. Sense devices sized for about 1 mV of threshold sigma and a 30-seed spacing row are planned.
     - Pending row ``kick_path``
   * - E6
     - The first pulse after 200 ns of idle came 2.3 to 3.4 ps late and 0.7 to 11.5 % larger, because the ramp reference line kept part of each pulse's gate charge.
     - serious
     - The ramps stop once the last one has crossed, so the sources' gate charge returns when the compensating capacitor's does. The later cut gave -1.1 to -0.2 ps and -0.9 to +0.9 % at the five locked corners (pulse bench, schematic).
     - Not in the product; pulse bench rows ``first_pulse_delay`` and ``first_pulse_vpp`` once it is
   * - E7
     - The window closed 2.15 to 2.79 ns after the kick, because the kicks now reach the switches about 0.9 ns after fire.
     - serious
     - The close delay's three stages carry 31 fF of MIM each at 20 uA, which closes the window 3.05 to 3.68 ns after the kick (scratch edge bench, tt, ss_hot, ff_cold).
     - Not in the product; the kick path's close delay
   * - E8
     - The cut's kick path cost about 4 pJ more per pulse at tt, against about 1 pJ of room.
     - serious
     - The ramps and drivers were halved. The later cut's bias, generator, on/off control and combiner took 8.54 pJ per pulse against 6.10 pJ for the product's in the same bench, still 2.4 pJ over. Open.
     - Pending row ``kick_path``
