core_ota_gain: OTA open-loop DC gain on the drawn core, bench bias and common-mode loop
* ============================================================================
* core_ota_gain.sp  OTA alone, open-loop differential gain at 0.1 Hz
* ============================================================================
.include circuits/pga_bias.spice

* ---- supply and bias ---------------------------------------------------------
vdd   vdd 0 {vdd}
vcm   vcm 0 0.6
iref  vdd iref 5u
xbias iref vcm vbn vbnc1 vbnc vrc vdd 0 pga_bias

* ---- device under test -------------------------------------------------------
xota  vip vin outp outn vcmfb vbn vbnc1 vbnc vrc cm1 cm1 cm2 cm2 vdd 0 pga_ota

* ---- bench common-mode loop --------------------------------------------------
* an ideal loop holds the output common mode at vcm, so the row sees the OTA
* and not the drawn common-mode block
bcm   vcmfb 0 v = max(0, min(v(vdd), 0.7 + 100 * ((v(outp) + v(outn)) / 2 - v(vcm))))

* ---- differential loop -------------------------------------------------------
* Unity feedback of the differential output closes the loop at DC through
* the inductors and opens it at 0.1 Hz. The inputs sit at vcm, and vip
* rising pulls outn down.
bfp   fbp 0 v = v(vcm) + (v(outn) - v(outp)) / 2
bfn   fbn 0 v = v(vcm) - (v(outn) - v(outp)) / 2
lfp   fbp vip 1t
lfn   fbn vin 1t
cip   vip acp 1
cin   vin acn 1
vacp  acp vcm dc 0 ac 0.5
vacn  acn vcm dc 0 ac -0.5

.control
option method=gear
op
ac lin 1 0.1 0.1
let ratio = mag(v(outp) - v(outn)) / mag(v(vip) - v(vin))
let gain = 20 * log10(ratio)
echo "gain_db = $&gain"
.endc
.end
