RC divider in op, dc, ac and tran, appended into one raw file per format
vdd a 0 dc 1 ac 1
r1 a b 1k
r2 b 0 3k
c1 b 0 1p
.control
set num_threads=1
set appendwrite
shell rm -f rc_plots_binary.raw rc_plots_ascii.raw
op
set filetype=binary
write rc_plots_binary.raw all
set filetype=ascii
write rc_plots_ascii.raw all
dc vdd 0 2 0.5
set filetype=binary
write rc_plots_binary.raw all
set filetype=ascii
write rc_plots_ascii.raw all
ac dec 2 1meg 1g
set filetype=binary
write rc_plots_binary.raw all
set filetype=ascii
write rc_plots_ascii.raw all
tran 0.1n 2n
set filetype=binary
write rc_plots_binary.raw v(b) i(vdd)
set filetype=ascii
write rc_plots_ascii.raw v(b) i(vdd)
.endc
.end
