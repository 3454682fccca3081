pirsh differential output noise, estimate from .noise plus kT/C

* ============================================================================
* noise.sp   held-sample noise estimate at the corner's temperature
* ============================================================================

* ngspice has no periodic noise analysis, so the figure is an estimate. The
* OTA's noise in hold comes from .noise of the static hold phase, from 1 kHz
* up, and the sampled noise is added as kT/C. Sampling ends when phi1e opens
* the summing node, which freezes kT (Cs + Cf + Cp) of charge noise on each
* side. It reaches the output divided by Cf. Cp is the summing node's own
* capacitance, mostly the input pair's gates.

.include bench/core_open.inc

.param cs=4.01p cf=4.01p cp=0.35p
Btemp   kelvin 0  v=temper+273.15
Bctot   ctot   0  v={cs+cf+cp}
Bcf     cfb    0  v={cf}

.control
set num_threads=1
op
let kt = 1.380649e-23 * v(kelvin)
let sampled = 2 * kt * v(ctot) / (v(cfb) * v(cfb))
noise v(outp,outn) vbrp dec 20 1k 10g
setplot noise2
let ota = onoise_total * onoise_total
let total = sqrt(ota + op1.sampled)
let noise_uv = total * 1e6
let ota_uv = onoise_total * 1e6
let sampled_uv = sqrt(op1.sampled) * 1e6
echo "noise_uv = $&noise_uv"
echo "noise_ota_uv = $&ota_uv"
echo "noise_sampled_uv = $&sampled_uv"
.endc
.end
