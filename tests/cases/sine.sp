* RC low-pass driven by a 1 MHz sine; corner frequency 1 MHz (R = 1k, C = 159.155p)
V1 in 0 dc 0 ac 1 sin(0 1 1meg)
R1 in out 1k
C1 out 0 159.155p
.control
set num_threads=1
tran 1n 10u 0 1n
write tran_binary.raw v(in) v(out) i(v1)
set filetype=ascii
write tran_ascii.raw v(in) v(out) i(v1)
ac dec 10 1k 100meg
write ac_ascii.raw v(out)
set filetype=binary
write ac_binary.raw v(out)
write two_plots.raw tran1.v(out) ac1.v(out)
.endc
.end
