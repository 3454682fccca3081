pirsh hold-phase loop gains, differential and common mode

* ============================================================================
* stb.sp   hold-phase stability by double injection
* ============================================================================

.include bench/core_open.inc
.include bench/stb_control.inc
.end
