* ============================================================================
* ctrl.spice  -  pga_ctrl in Icarus through d_cosim
* ============================================================================

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------
* One threshold at vdd/2, since a band between in_low and in_high would hand
* Icarus an unknown on every clock edge.
actl_in [ctl_clk ctl_rst_n ctl_test_en
+        ctl_gain2 ctl_gain1 ctl_gain0
+        ctl_hold7 ctl_hold6 ctl_hold5 ctl_hold4 ctl_hold3 ctl_hold2 ctl_hold1 ctl_hold0]
+       [ctl_d_clk ctl_d_rst_n ctl_d_test_en
+        ctl_d_gain2 ctl_d_gain1 ctl_d_gain0
+        ctl_d_hold7 ctl_d_hold6 ctl_d_hold5 ctl_d_hold4 ctl_d_hold3 ctl_d_hold2 ctl_d_hold1 ctl_d_hold0]
+       ctl_adc
.model ctl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------
* ivlng maps the module's ports in declared order, inputs first, every
* vector most significant bit first.
actl [ctl_d_clk ctl_d_rst_n ctl_d_test_en
+     ctl_d_gain2 ctl_d_gain1 ctl_d_gain0
+     ctl_d_hold7 ctl_d_hold6 ctl_d_hold5 ctl_d_hold4 ctl_d_hold3 ctl_d_hold2 ctl_d_hold1 ctl_d_hold0]
+    [ctl_d_sel4 ctl_d_sel3 ctl_d_sel2 ctl_d_sel1 ctl_d_sel0
+     ctl_d_fpos ctl_d_fneg ctl_d_fcom ctl_d_psense ctl_d_pout ctl_d_strobe ctl_d_done]
+    ctl_cosim
*
* Outputs leave ctl_delay after the clock edge that Icarus has seen, and each
* bench that includes this file sets ctl_delay. With a delay longer than the
* bench's maximum time step, d_cosim never cuts back an analog step after
* Icarus has run ahead, so Icarus is never asked to step back in time ("time
* reversal in Icarus Shim VPI"). Keep ctl_delay above the maximum step.
.model ctl_cosim d_cosim simulation="ivlng" delay={ctl_delay} sim_args=["$ROOT/build/rtl/pga_ctrl.vvp"]

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------
actl_out [ctl_d_sel4 ctl_d_sel3 ctl_d_sel2 ctl_d_sel1 ctl_d_sel0
+         ctl_d_fpos ctl_d_fneg ctl_d_fcom ctl_d_psense ctl_d_pout ctl_d_strobe ctl_d_done]
+        [ctl_sel4 ctl_sel3 ctl_sel2 ctl_sel1 ctl_sel0
+         ctl_fpos ctl_fneg ctl_fcom ctl_psense ctl_pout ctl_strobe ctl_done]
+        ctl_dac
.model ctl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
