hogpulse burst: 110100 at 100 Mpulse/s, then a data-1/data-0 reference pair

* the corner's trims, written by run_deck.py
.param amp1=1 amp0=1
.include trims.sp
.param reference=0

.include $ROOT/ip/hogpulse.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/stimuli/burst.sp
.include $ROOT/benches/stimuli/stream.sp
bdata data_src 0 v = reference > 0.5 ? v(data_stream) : v(data_burst)


.control
set num_threads=1
save v(rfout) v(xdut.kick_down) v(xdut.kick_up_b)
tran 2p 62n 0 100p
write burst_stream.raw
alterparam reference=1
reset
save v(rfout) v(xdut.kick_down) v(xdut.kick_up_b)
tran 2p 32n 0 100p
write burst_reference.raw
.endc
.end
