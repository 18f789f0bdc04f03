hogpulse model agreement: the first 16 bits of the prbs bench's PRBS7 stream

* the corner's trims, written by run_deck.py
.param amp1=1 amp0=1
.include trims.sp

.include $ROOT/ip/hogpulse.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/stimuli/prbs.sp
rlink data_prbs data_src 1m


.control
set num_threads=1
save v(rfout)
tran 2p 162n 0 100p
write model_prbs.raw
.endc
.end
