rc step for the binary raw reader test, written by ngspice-45 from tests/cases/rc_step.sp

* ============================================================================
* rc_step.sp   generator of rc_step_binary.raw (ngspice -b rc_step.sp)
* ============================================================================

Vin    in      0       pwl(0 0 1p 1)
R1     in      out     1k
C1     out     0       1p

.control
set num_threads=1
tran 10p 3n 0 50p
set filetype=binary
write rc_step_binary.raw v(in) v(out)
.endc

.end
