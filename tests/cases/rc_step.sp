rc step for the raw-file tests
vin in 0 pulse(0 1 1u 1n 1n 10u 20u)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 10n 5u
write rc_step.raw v(in) v(out)
.endc
.end
