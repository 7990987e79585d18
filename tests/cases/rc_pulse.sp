* wrdata table of a pulse into an RC load
v1 in 0 pulse(0 1.2 1n 0.1n 0.1n 2n 5n)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.5n 12n
wrdata rc_pulse.txt v(in) v(out) i(v1)
.endc
.end
