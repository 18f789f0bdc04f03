# Model's common part fitted in time alone

The first fit of the model's common part C solved the amplitudes of its three groups (window opening, kick, window closing) by least squares on the waveform alone. At tt, code 11, that left C about 30 % off in rms, which was expected for a part only 3 % of the pulse, but the lines it gave at 100 to 900 MHz were up to 10 dB off one by one (scratch fits on the steady pair of the mismatch deck, schematic with the extracted core). Those lines lie some 60 dB under the pulse, so the time-domain fit hardly weighs them, and they are exactly what lf_reject reads.

The fix adds rows to the solve that hold C's Fourier transform at 100 to 900 MHz to the transistors', in closed form for each damped oscillation, weighted against the samples. With the tank's and the output network's poles shared between the groups the lines came within 2.5 dB at tt and the rms error stayed near 28 %. The model bench now prints lf_reject of the steady pair itself beside the model's, and in the CI run of 648646c the two agree within 0.8 dB at every corner.

The same rows on the differential part D cost it twice its rms error for a low-frequency content that lies well under the common part's lines, so D keeps a plain fit that starts from zero.
