* ==============================================================================
* rhigh_noise.sp  Thermal noise of one rhigh resistor against 4kTR
* ==============================================================================

* ------------------------------------------------------------------------------
* One rhigh unit of R6, fed by a current source
* ------------------------------------------------------------------------------
* The current source carries the noise analysis input and holds 1 uA, so the
* resistance is read from the operating point and not from the noise run that
* it checks.
itest  0  n  dc 1u ac 1
xr     n  0  0  rhigh w=5.5u l=7.84u b=0

* The temperature in volts, for kT. A behavioural source is used in this deck
* alone, beside the kit's resistor; it carries no current into n.
btemp  tc 0  v=temper
rtemp  tc 0  1meg

.options sparse

.control
save v(n) v(tc) onoise_spectrum

* resistance at 1 uA
op
let rhigh_kohm = v(n) / 1e-6 / 1e3
let kelvin     = v(tc) + 273.15
print rhigh_kohm

* density at 100 kHz, above any flicker term, against 4kTR
noise v(n) itest lin 1 100k 100k
let thermal           = sqrt(4 * 1.380649e-23 * op1.kelvin * op1.rhigh_kohm * 1e3)
let rhigh_noise_ratio = onoise_spectrum / thermal
print rhigh_noise_ratio
.endc
.end
