hogpulse mismatch: one data-1 and one data-0 pulse at each amplitude code

* typical trims from the pulse bench at tt
.param amp1=1 amp0=1 cap3=0 cap2=0 cap1=0 cap0=1 width=0.71

.include $ROOT/ip/hogpulse.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/stimuli/pair.sp
rlink data_pair data_src 1m

.options method=gear reltol=1e-4

.control
save v(rfout)
tran 2p 22n 0 1.9p
write mismatch_11.raw
alterparam amp0=0
reset
save v(rfout)
tran 2p 22n 0 1.9p
write mismatch_10.raw
alterparam amp1=0
alterparam amp0=1
reset
save v(rfout)
tran 2p 22n 0 1.9p
write mismatch_01.raw
.endc
.end
