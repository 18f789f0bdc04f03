hogpulse mismatch: one data-1 and one data-0 pulse at each amplitude code

* the corner's trims, written by run_deck.py
.param amp1=1 amp0=1
.include trims.sp

.include $ROOT/ip/hogpulse.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/stimuli/stream.sp
rlink data_stream data_src 1m


.control
set num_threads=1
save v(rfout) v(xdut.window) v(xdut.kick_down) v(xdut.kick_up_b)
tran 2p 32n 0 100p
write mismatch_11.raw
alterparam amp0=0
reset
save v(rfout) v(xdut.window) v(xdut.kick_down) v(xdut.kick_up_b)
tran 2p 32n 0 100p
write mismatch_10.raw
alterparam amp1=0
alterparam amp0=1
reset
save v(rfout) v(xdut.window) v(xdut.kick_down) v(xdut.kick_up_b)
tran 2p 32n 0 100p
write mismatch_01.raw
.endc
.end
