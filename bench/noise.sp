pirsh differential output noise, estimate from .noise plus kT/C

* ============================================================================
* noise.sp   held-sample noise estimate at the corner's temperature
* ============================================================================

* ngspice has no periodic noise analysis, so the figure is an estimate. The
* OTA's noise in hold is .noise of the static hold phase from 1 kHz to
* 10 GHz, and the sampled noise is added as kT/C. Sampling ends when phi1e
* opens the summing node, which freezes kT (Cs + Cf + Cp) of charge noise on
* each side, and it reaches the output divided by Cf. Cs and Cf are read from
* the sampler's capacitors at the corner, and Cp is the input device's gate
* capacitance plus the summing node's wire load.

.include bench/core_open.inc

Btemp   kelvin 0  v=temper+273.15

.control
set num_threads=1
set width=400
op
let kt = 1.380649e-23 * v(kelvin)
let cs = @c.xsamp.xcsp.c1[capacitance]
let cf = @c.xsamp.xcfp.c1[capacitance]
let cp = @n.xcore.xota.xminn.nsg13_hv_pmos[cgg] + @c.xsamp.xcwsp.c1[capacitance]
let sampled = 2 * kt * (cs + cf + cp) / (cf * cf)
noise v(outp,outn) vbrp dec 20 1k 10g 1
setplot noise2
print all > noise_sources.txt
let ota = onoise_total * onoise_total
let total = sqrt(ota + op1.sampled)
let noise_uv = total * 1e6
let ota_uv = onoise_total * 1e6
let sampled_uv = sqrt(op1.sampled) * 1e6
let cs_pf = op1.cs * 1e12
let cf_pf = op1.cf * 1e12
let cp_pf = op1.cp * 1e12
echo "noise_uv = $&noise_uv"
echo "noise_ota_uv = $&ota_uv"
echo "noise_sampled_uv = $&sampled_uv"
echo "cs_pf = $&cs_pf"
echo "cf_pf = $&cf_pf"
echo "cp_pf = $&cp_pf"
.endc
.end
