pirsh differential output noise, estimate from .noise plus kT/C

* ============================================================================
* noise.sp   held-sample noise estimate at the corner's temperature
* ============================================================================

* ngspice has no periodic noise analysis, so the figure is an estimate. The
* OTA's noise in hold is .noise of the static hold phase from 1 kHz to
* 10 GHz, and the sampled noise is added as kT/C by the post script.
* The OTA is not auto-zeroed, so its flicker noise from 0.05 Hz, the lower
* edge of the ECG band, up to 1 kHz reaches every held sample too. A
* second .noise covers that band, and the post script keeps only the
* devices of the core and the bias from it. The static bench's floating
* summing nodes add a leakage noise there that rises as the frequency
* falls, which the reset of every period removes in operation.
* Sampling ends when phi1e opens the summing node, which freezes kT (Cs + Cf
* + Cp) of charge noise on each side, and it reaches the output divided by
* Cf. Cs and Cf are the sampler's units on the positive summing node times
* a replica unit at the corner. Cp is the input device's gate capacitance,
* from a replica at the pair's operating point because the extracted core
* renumbers its devices, plus the summing node's wiring in the core and the
* sampler.

.include bench/core_open.inc
.include bench/core_break.inc

Btemp   kelvin 0  v=temper+273.15

* input device replica, one side of the pair at its operating point
Ecpg    cpg    0      sump   0  1
Ecps    cps    0      xcore.tail   0  1
Ecpd    cpd    0      xcore.foldn  0  1
XMcp    cpd    cpg    cps    cps  sg13_hv_pmos  w=480u  l=0.5u  ng=48

* capacitor unit replica
XCunit  unit   0      cap_cmim  w=25.8u  l=25.8u
Vunit   unit   0      0

.control
set num_threads=1
set width=400
op
let unit = @c.xcunit.c1[capacitance]
let cgg = @n.xmcp.nsg13_hv_pmos[cgg]
noise v(outp,outn) vbrp dec 20 1k 10g 1
* The output density of every noise source is written as an ASCII raw file
* for the datasheet plots. wrdata cannot be used because some compiled-model
* sources have spaces in their names.
setplot noise1
set filetype=ascii
set rawfileprec=6
write noise_density.raw
setplot noise2
print all > noise_sources.txt
let ota_uv = onoise_total * 1e6
let kelvin = op1.v(kelvin)
let unit_pf = op1.unit * 1e12
let cgg_pf = op1.cgg * 1e12
echo "noise_ota_uv = $&ota_uv"
echo "kelvin = $&kelvin"
echo "unit_pf = $&unit_pf"
echo "cgg_pf = $&cgg_pf"

* flicker band
noise v(outp,outn) vbrp dec 10 0.05 1k 1
setplot noise4
print all > noise_sources_low.txt
.endc
.end
