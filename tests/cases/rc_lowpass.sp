* rc low-pass with a known corner for the raw reader
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 31.830988618p
.control
set filetype=binary
ac dec 50 100k 1g
write rc_lowpass_binary.raw v(out)
set filetype=ascii
write rc_lowpass_ascii.raw v(out)
.endc
.end
