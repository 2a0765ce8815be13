* ============================================================================
* core_open.spice  PGA wiring with loop-gain probes at the breaks
* ============================================================================
* The wiring of circuits/pga.spice, with each OTA input, the common-mode
* control line and the two local common-mode loops at the OTA's load gates
* split by a probe pair: a series voltage source (vz*) and a
* shunt current source (iz*), both zero until a bench gives them an AC value.

xbias  iref vcm vbn vbnc1 vbnc vrc vdd 0 pga_bias
xota   vipx vinx outp outn vcmfbx vbn vbnc1 vbnc vrc cm1 cm1x cm2 cm2x vdd 0 pga_ota
xcmfb  outp outn vcm vcmfb vbn vdd 0 pga_cmfb
xlad   inp inn outp outn vip vin sel0 sel1 sel2 sel3 sel4 vdd 0 pga_ladder
xbus   inp inn outp outn force_p force_n tp_p tp_n fpos fneg fcom psense pout
+      vdd 0 pga_testbus
xkeep  outp outn adc_samp vdd 0 pga_keeper

* ---- probes ----------------------------------------------------------------
vzp  vipx   vip   dc 0 ac 0
vzn  vinx   vin   dc 0 ac 0
izp  0      vipx  dc 0 ac 0
izn  0      vinx  dc 0 ac 0
vzc  vcmfbx vcmfb dc 0 ac 0
izc  0      vcmfbx dc 0 ac 0
vz1  cm1x   cm1    dc 0 ac 0
iz1  0      cm1x   dc 0 ac 0
vz2  cm2x   cm2    dc 0 ac 0
iz2  0      cm2x   dc 0 ac 0

* ---- control buffers -------------------------------------------------------
xbsel0  sel0   ctl_sel0   vdd 0 sg13g2_buf_2
xbsel1  sel1   ctl_sel1   vdd 0 sg13g2_buf_2
xbsel2  sel2   ctl_sel2   vdd 0 sg13g2_buf_2
xbsel3  sel3   ctl_sel3   vdd 0 sg13g2_buf_2
xbsel4  sel4   ctl_sel4   vdd 0 sg13g2_buf_2
xbfpos  fpos   ctl_fpos   vdd 0 sg13g2_buf_2
xbfneg  fneg   ctl_fneg   vdd 0 sg13g2_buf_2
xbfcom  fcom   ctl_fcom   vdd 0 sg13g2_buf_2
xbpsen  psense ctl_psense vdd 0 sg13g2_buf_2
xbpout  pout   ctl_pout   vdd 0 sg13g2_buf_2

* ---- wire estimates ------------------------------------------------------------
* Routes between blocks as in circuits/pga.spice, by the rule of the blocks' own sections: 0.1 fF per
* um of expected Metal2 route and 0.3 fF per via stack.
* outputs, OTA to ladder ends, dividers, pad gates, keeper and pins, 250 um
cw_outp     outp      0 26.8f
cw_outn     outn      0 26.8f
* common-mode control, OTA loads to the loop, 60 um, 3 stacks
cw_vcmfb    vcmfb     0 6.9f
* local common-mode ties, OTA sense ports to load gates, 50 um, 2 stacks
cw_cm1      cm1x      0 5.6f
cw_cm2      cm2x      0 5.6f
* buffered control lines to the drivers, 50 um, 2 stacks
cw_sel0     sel0      0 5.6f
cw_sel1     sel1      0 5.6f
cw_sel2     sel2      0 5.6f
cw_sel3     sel3      0 5.6f
cw_sel4     sel4      0 5.6f
cw_fpos     fpos      0 5.6f
cw_fneg     fneg      0 5.6f
cw_fcom     fcom      0 5.6f
cw_psense   psense    0 5.6f
cw_pout     pout      0 5.6f

* ---- control levels --------------------------------------------------------
* one source a line so that a bench can alter each; normal mode, code 0
vsel0 s0 0 {vdd}
vsel1 s1 0 0
vsel2 s2 0 0
vsel3 s3 0 0
vsel4 s4 0 0
vfpos sfp 0 0
vfneg sfn 0 0
vfcom sfc 0 0
vpsen sps 0 0
vpout spo 0 0
rsel0 s0  ctl_sel0   1k
rsel1 s1  ctl_sel1   1k
rsel2 s2  ctl_sel2   1k
rsel3 s3  ctl_sel3   1k
rsel4 s4  ctl_sel4   1k
rfpos sfp ctl_fpos   1k
rfneg sfn ctl_fneg   1k
rfcom sfc ctl_fcom   1k
rpsen sps ctl_psense 1k
rpout spo ctl_pout   1k
