RC step response (1k, 1p, tau 1 ns) for the raw file reader tests
v1 a 0 pwl(0 0 1n 0 1.001n 1)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 50p 6n
set filetype=binary
write rc_binary.raw v(a) v(b)
set filetype=ascii
write rc_ascii.raw v(a) v(b)
.endc
.end
