hogpulse burst: 110100 at 100 Mpulse/s, then a data-1/data-0 reference pair

* typical trims from the pulse bench at tt
.param amp1=1 amp0=1 cap3=0 cap2=0 cap1=0 cap0=1 width=0.71
.param reference=0

.include $ROOT/ip/hogpulse.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/stimuli/burst.sp
.include $ROOT/benches/stimuli/pair.sp
bdata data_src 0 v = reference > 0.5 ? v(data_pair) : v(data_burst)

.options method=gear reltol=1e-4

.control
save v(rfout) v(xdut.kick_down) v(xdut.kick_up_b)
tran 2p 62n 0 1.9p
write burst_stream.raw
alterparam reference=1
reset
save v(rfout) v(xdut.kick_down) v(xdut.kick_up_b)
tran 2p 22n 0 1.9p
write burst_pair.raw
.endc
.end
