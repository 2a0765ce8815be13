* model: block simulations for the parameters of the real-number model
* ============================================================================
* model.sp  deck template of measure.model
* ============================================================================
* measure.model fills in the kit header, the cells and the device probes, and
* runs the result in the sign-off run folder.
.include ${header}
${cells}
.include ${root}/benches/common/loads.spice
.include ${root}/benches/common/core_open.spice

* ---- supplies, references, signal pins -------------------------------------
vdd   vdd 0 {vdd}
vcm   vcm_s 0 0.6
rcm   vcm_s vcm 50
iref  vdd iref 5u
vinp  inp_s 0 0.6
vinn  inn_s 0 0.6
rinp  inp_s inp 50
rinn  inn_s inn 50

* ---- tester ------------------------------------------------------------------
vfp   fp_s 0 0.6
vfn   fn_s 0 0.6
rfp   fp_s force_p 50
rfn   fn_s force_n 50
xtpp  tp_p 0 tester_pad
xtpn  tp_n 0 tester_pad

* ---- ADC tracking, keeper open ---------------------------------------------------
vsamp  samp  0 {vdd}
vsampb sampb 0 0
vadc   adc_s 0 {vdd}
radc   adc_s adc_samp 1k
xadcp  outp topp samp sampb vdd 0 adc_input
xadcn  outn topn samp sampb vdd 0 adc_input

* ---- ladder alone --------------------------------------------------------------
* Both ends driven 0.5 V apart about 0.6 V, taps open, so each tap reads its
* position along the ladder.
xlad2  lin_p lin_n lout_p lout_n ltap_p ltap_n lsel0 lsel1 lsel2 lsel3 lsel4
+      vdd 0 pga_ladder
vlinp  lin_p  0 0.85
vlinn  lin_n  0 0.35
vloutp lout_p 0 0.85
vloutn lout_n 0 0.35
vlsel0 lsel0 0 {vdd}
vlsel1 lsel1 0 0
vlsel2 lsel2 0 0
vlsel3 lsel3 0 0
vlsel4 lsel4 0 0

* ---- keeper alone ----------------------------------------------------------------
* Closed for the admittance at 10 MHz, then opened and closed again for its
* delay.
xkeep2 kout_p kout_n ksamp vdd 0 pga_keeper
vkoutp kout_p 0 dc 0.6 ac 1
vkoutn kout_n 0 dc 0.6
vksamp ksamp_s 0 dc 0 pulse({vdd} 0 20n 1n 1n 100n 200n)
rksamp ksamp_s ksamp 1k

* ---- test bus alone ---------------------------------------------------------------
* Each path carries 0.4 uA through 100 kohm, about the ladder current, at
* the common mode.
xbus2  binp binn boutp boutn bfp bfn btpp btpn bfpos bfneg bfcom bpsense bpout
+      vdd 0 pga_testbus
vbfp   bfp   0 0.62
vbfn   bfn   0 0.58
vboutp boutp 0 0.62
vboutn boutn 0 0.58
rbinp  binp  bload_n 100k
rbinn  binn  bload_p 100k
rbtpp  btpp  bload_n 100k
rbtpn  btpn  bload_p 100k
vbldn  bload_n 0 0.58
vbldp  bload_p 0 0.62
vbfpos  bfpos  0 {vdd}
vbfneg  bfneg  0 0
vbfcom  bfcom  0 0
vbpsen  bpsense 0 0
vbpout  bpout  0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* ---- operating point, tracking, code 0 ---------------------------------------------
op
${probes}
let vout_diff = v(outp) - v(outn)
let vout_cm = (v(outp) + v(outn))/2 - v(vcm)
print vout_diff >> op.txt
print vout_cm >> op.txt

* ladder positions and end-to-end resistance
let tap0 = (v(lin_p) - v(ltap_p))/(v(lin_p) - v(lout_n))
let r_ladder = (v(lin_p) - v(lout_n))/(-i(vlinp))
print tap0 >> op.txt
print r_ladder >> op.txt

* force and pad paths
let r_force = (v(bfp) - v(binp))/(-i(vbfp))
let r_pad = (v(boutp) - v(btpp))/(-i(vboutp))
print r_force >> op.txt
print r_pad >> op.txt

* ---- OTA loop gain at 0 dB, ADC tracking and keeper closed ---------------------------
* T = (Tv Ti - 1)/(Tv + Ti + 2), as in the loop bench
foreach load 1 2
  alter vzp acmag=1
  alter vzn acmag=-1
  ac dec 20 1 200meg
  let tv = -(v(vip)-v(vin))/(v(vipx)-v(vinx))
  set pv = $$curplot
  alter vzp acmag=0
  alter vzn acmag=0
  alter izp acmag=1
  alter izn acmag=-1
  ac dec 20 1 200meg
  let iy = (i(vzp)-i(vzn))/2
  let ti = iy/(1 - iy)
  let loop = ({$$pv}.tv*ti - 1)/({$$pv}.tv + ti + 2)
  wrdata loop_$$load loop
  alter izp acmag=0
  alter izn acmag=0
  alter vadc dc=0
end
alter vadc dc=${vdd}

* ---- OTA loop gain at 24 dB, ADC tracking ------------------------------------------
* for the tap node's pole, which moves with the code
alter vsel0 dc=0
alter vsel4 dc=${vdd}
alter vzp acmag=1
alter vzn acmag=-1
ac dec 20 1 200meg
let tv = -(v(vip)-v(vin))/(v(vipx)-v(vinx))
set pv = $$curplot
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=1
alter izn acmag=-1
ac dec 20 1 200meg
let iy = (i(vzp)-i(vzn))/2
let ti = iy/(1 - iy)
let loop = ({$$pv}.tv*ti - 1)/({$$pv}.tv + ti + 2)
wrdata loop_code4 loop
alter izp acmag=0
alter izn acmag=0
alter vsel4 dc=0
alter vsel0 dc=${vdd}

* ---- keeper admittance -------------------------------------------------------------
ac lin 1 10meg 10meg
let z_keep = -1/i(vkoutp)
let r_keep = real(z_keep)
let c_keep = -1/(2*pi*10e6*imag(z_keep))
print r_keep >> op.txt
print c_keep >> op.txt

* ---- sense path ----------------------------------------------------------------------
alter vbpout dc=0
alter vbpsen dc=${vdd}
op
let r_sense = (v(binp) - v(btpp))/((v(btpp) - 0.58)/100k)
print r_sense >> op.txt

* ---- other taps ------------------------------------------------------------------------
alter vlsel0 dc=0
alter vlsel1 dc=${vdd}
op
let tap1 = (v(lin_p) - v(ltap_p))/(v(lin_p) - v(lout_n))
print tap1 >> op.txt
alter vlsel1 dc=0
alter vlsel2 dc=${vdd}
op
let tap2 = (v(lin_p) - v(ltap_p))/(v(lin_p) - v(lout_n))
print tap2 >> op.txt
alter vlsel2 dc=0
alter vlsel3 dc=${vdd}
op
let tap3 = (v(lin_p) - v(ltap_p))/(v(lin_p) - v(lout_n))
print tap3 >> op.txt
alter vlsel3 dc=0
alter vlsel4 dc=${vdd}
op
let tap4 = (v(lin_p) - v(ltap_p))/(v(lin_p) - v(lout_n))
print tap4 >> op.txt

* ---- keeper delay ------------------------------------------------------------------------
save v(ksamp) v(xkeep2.en) v(vdd)
tran 0.05n 60n
let half = v(vdd)[0]/2
meas tran keep_delay trig v(ksamp) val=$$&half fall=1 targ v(xkeep2.en) val=$$&half rise=1
print keep_delay >> op.txt
.endc
.end
