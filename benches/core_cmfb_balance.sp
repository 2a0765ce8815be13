core_cmfb_balance: common-mode loop output with both outputs at vcm, drawn core
* ============================================================================
* core_cmfb_balance.sp  CMFB alone at balance, outputs held at vcm
* ============================================================================
.include circuits/pga_bias.spice

* ---- supply and bias ---------------------------------------------------------
vdd   vdd 0 {vdd}
vcm   vcm 0 0.6
iref  vdd iref 5u
xbias iref vcm vbn vbnc1 vbnc vrc vdd 0 pga_bias

* ---- device under test -------------------------------------------------------
voutp outp 0 0.6
voutn outn 0 0.6
xcmfb outp outn vcm vcmfb vbn vdd 0 pga_cmfb

.control
option method=gear
op
* drive left for the output loads, whose gates take vcmfb
let vsg = (v(vdd) - v(vcmfb)) * 1000
echo "load_vsg_mv = $&vsg"
.endc
.end
