rc_pulse: pulse into an RC, source of the measurement test files
*******************************************************************************
* rc_pulse.sp  RC pulse deck for the measurement tests
*******************************************************************************
* Run here with "ngspice -b rc_pulse.sp". It needs no kit models.

vin  in   0  pulse(0 1.2 1n 100p 100p 2n 5n)
r1   in   out  1k
c1   out  0    1p

.control
set num_threads=1
set filetype=binary

* operating point, then the transient appended as a second plot
op
write rc_pulse.raw
set appendwrite
tran 50p 10n
write rc_pulse.raw v(in) v(out)

* wrdata in both layouts, with and without names
unset appendwrite
wrdata rc_pulse_pairs.txt v(in) v(out)
set wr_vecnames
wrdata rc_pulse_pairs_named.txt v(in) v(out)
set wr_singlescale
wrdata rc_pulse.txt v(in) v(out)
quit 0
.endc

.end
