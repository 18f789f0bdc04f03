hogpulse duty: burst 110100 with clk high for 2 ns and for 8 ns, after a data-1/data-0 reference pair

* the corner's trims, written by run_deck.py
.param amp1=1 amp0=1
.include trims.sp
.param reference=1

.include $ROOT/ip/hogpulse.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/stimuli/burst.sp
.include $ROOT/benches/stimuli/stream.sp
bdata data_src 0 v = reference > 0.5 ? v(data_stream) : v(data_burst)


.control
set num_threads=1
save v(rfout) v(xdut.kick_down) v(xdut.kick_up_b)
tran 2p 32n 0 100p
write duty_reference.raw
alterparam reference=0
alterparam clk_high=2n
reset
save v(rfout) v(xdut.kick_down) v(xdut.kick_up_b) v(clk)
tran 2p 62n 0 100p
write duty_short.raw
alterparam clk_high=8n
reset
save v(rfout) v(xdut.kick_down) v(xdut.kick_up_b) v(clk)
tran 2p 62n 0 100p
write duty_long.raw
.endc
.end
