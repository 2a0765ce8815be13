rppd thermal noise bench
* ==============================================================================
* rnoise.sp : noise of one ladder rppd device against 4kTR
* ==============================================================================

* The default sparse solver is kept on purpose, because KLU breaks .noise.

* unit device of the ladder's output segment, driven by a noiseless source
* with no DC bias, so that no flicker noise appears
vin in 0 dc 0 ac 1
xr in out 0 rppd w=1.5u l=19.15u b=0

* same device at 1 mV to read its resistance at this corner
vr rin 0 dc 1m
xrr rin 0 0 rppd w=1.5u l=19.15u b=0

* temperature of the run in kelvin
btemp tk 0 v = temper + 273.15
rtemp tk 0 1meg

.control
op
let r = -1e-3 / i(vr)
let thermal = 4 * 1.380649e-23 * v(tk) * r
let rk = r / 1000
set thermal = $&thermal
set rk = $&rk

noise v(out) vin lin 1 10k 10k
setplot noise1
let ratio = onoise_spectrum * onoise_spectrum / $thermal
let density = onoise_spectrum * 1e9
echo "rppd_noise_ratio = $&ratio"
.endc

.end
