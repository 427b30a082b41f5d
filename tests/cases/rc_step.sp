rc step for the raw reader tests
vin in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.tran 10p 10n
.control
set filetype=binary
run
write rc_step.raw v(in) v(out)
set filetype=ascii
write rc_step_ascii.raw v(in) v(out)
.endc
.end
