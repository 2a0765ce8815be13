* ============================================================================
* pga.spice  PGA top level, analog blocks and control buffers
* ============================================================================
* The controller is SystemVerilog and is placed beside this subcircuit; its
* raw outputs enter on the ctl_* ports and reach the analog blocks through
* kit buffer cells.

.subckt pga vdd vss inp inn outp outn adc_samp vcm iref force_p force_n tp_p tp_n
+ ctl_sel0 ctl_sel1 ctl_sel2 ctl_sel3 ctl_sel4
+ ctl_fpos ctl_fneg ctl_fcom ctl_psense ctl_pout ctl_strobe ctl_done
+ strobe done

* ---- analog core -----------------------------------------------------------
xbias  iref vcm vbn vbnc1 vbnc vrc vdd vss pga_bias
xota   vip vin outp outn vcmfb vbn vbnc1 vbnc vrc cm1 cm1 cm2 cm2 vdd vss pga_ota
xcmfb  outp outn vcm vcmfb vbn vdd vss pga_cmfb
xlad   inp inn outp outn vip vin sel0 sel1 sel2 sel3 sel4 vdd vss pga_ladder
xbus   inp inn outp outn force_p force_n tp_p tp_n fpos fneg fcom psense pout
+      vdd vss pga_testbus
xkeep  outp outn adc_samp vdd vss pga_keeper

* ---- control buffers -------------------------------------------------------
xbsel0  sel0   ctl_sel0   vdd vss sg13g2_buf_2
xbsel1  sel1   ctl_sel1   vdd vss sg13g2_buf_2
xbsel2  sel2   ctl_sel2   vdd vss sg13g2_buf_2
xbsel3  sel3   ctl_sel3   vdd vss sg13g2_buf_2
xbsel4  sel4   ctl_sel4   vdd vss sg13g2_buf_2
xbfpos  fpos   ctl_fpos   vdd vss sg13g2_buf_2
xbfneg  fneg   ctl_fneg   vdd vss sg13g2_buf_2
xbfcom  fcom   ctl_fcom   vdd vss sg13g2_buf_2
xbpsen  psense ctl_psense vdd vss sg13g2_buf_2
xbpout  pout   ctl_pout   vdd vss sg13g2_buf_2
xbstb   strobe ctl_strobe vdd vss sg13g2_buf_2
xbdone  done   ctl_done   vdd vss sg13g2_buf_2

* ---- wire estimates ------------------------------------------------------------
* Routes between blocks, by the rule of the blocks' own sections: 0.1 fF per
* um of expected Metal2 route and 0.3 fF per via stack.
* outputs, OTA to ladder ends, dividers, pad gates, keeper and pins, 250 um
cw_outp     outp      vss 26.8f
cw_outn     outn      vss 26.8f
* common-mode control, OTA loads to the loop, 60 um, 3 stacks
cw_vcmfb    vcmfb     vss 6.9f
* local common-mode ties, OTA sense ports to load gates, 50 um, 2 stacks
cw_cm1      cm1       vss 5.6f
cw_cm2      cm2       vss 5.6f
* buffered control lines to the drivers, 50 um, 2 stacks
cw_sel0     sel0      vss 5.6f
cw_sel1     sel1      vss 5.6f
cw_sel2     sel2      vss 5.6f
cw_sel3     sel3      vss 5.6f
cw_sel4     sel4      vss 5.6f
cw_fpos     fpos      vss 5.6f
cw_fneg     fneg      vss 5.6f
cw_fcom     fcom      vss 5.6f
cw_psense   psense    vss 5.6f
cw_pout     pout      vss 5.6f

.ends pga
