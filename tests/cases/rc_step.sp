rc step, tau 1 ns
vin in 0 pwl(0 0 10n 0 10.001n 1)
r1 in out 1k
c1 out 0 1p
.option reltol=1e-6 abstol=1e-12 vntol=1e-9
.control
set num_threads=1
tran 10p 60n 0 10p
write rc_step.raw v(out)
.endc
.end
