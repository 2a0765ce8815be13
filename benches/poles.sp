* poles: Rc zero, closed-loop response and OTA input node at 0 dB
* ============================================================================
* poles.sp  deck template of measure.poles, closed loop at 0 dB
* ============================================================================
* measure.poles fills in the kit header, the cells and the device probes, and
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
vinp  inp_s 0 dc 0.6 ac 0
vinn  inn_s 0 dc 0.6 ac 0
rinp  inp_s inp 50
rinn  inn_s inn 50

* ---- tester ------------------------------------------------------------------
vfp   fp_s 0 0.6
vfn   fn_s 0 0.6
rfp   fp_s force_p 50
rfn   fn_s force_n 50
xtpp  tp_p 0 tester_pad
xtpn  tp_n 0 tester_pad

* ---- ADC tracking, keeper open -----------------------------------------------
* The operating point and the AC runs take the dc value of vadc. The pulse
* gives a transient the edge that the ADC drives.
vsamp  samp  0 {vdd}
vsampb sampb 0 0
vadc   adc_s 0 dc {vdd} pulse(0 {vdd} 1n 1n 1n 1 2)
radc   adc_s adc_samp 1k
xadcp  outp topp samp sampb vdd 0 adc_input
xadcn  outn topn samp sampb vdd 0 adc_input

* ---- ladder replica for the tap admittance -----------------------------------
* A second ladder whose ends and gate codes follow the core's operating point
* through unity VCVS. No AC reaches its ends while vtapp and vtapn drive its
* OTA side, so it shows the tap's Thevenin admittance with the OTA removed.
xladr  inpr innr outpr outnr vipr vinr sel0 sel1 sel2 sel3 sel4 vdd 0 pga_ladder
einpr  inpr  0 inp  0 1
einnr  innr  0 inn  0 1
eoutpr outpr 0 outp 0 1
eoutnr outnr 0 outn 0 1
etapp  tapp  0 vip  0 1
etapn  tapn  0 vin  0 1
vtapp  vipr  tapp dc 0 ac 0
vtapn  vinr  tapn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* ---- operating point of the compensation devices -----------------------------
op
${probes}

* ---- closed loop, differential input to differential output ------------------
save v(outp) v(outn) v(inp) v(inn)
alter vinp acmag=0.5
alter vinn acmag=-0.5
ac dec 40 1k 100meg
let h = (v(outp) - v(outn))/(v(inp) - v(inn))
wrdata closed.dat h
alter vinp acmag=0
alter vinn acmag=0

* ---- OTA side of the input node ----------------------------------------------
* The series probes lift vipx and vinx against the ladder, and the current
* that they carry is the OTA's own, so the loop does not enter the ratio. It
* holds the input pair and whatever wiring the OTA cell puts on vip.
save v(vipx) v(vinx) i(vzp) i(vzn)
alter vzp acmag=1
alter vzn acmag=-1
ac dec 10 100k 10meg
let y = -(i(vzp) - i(vzn))/(v(vipx) - v(vinx))
wrdata ota.dat y
alter vzp acmag=0
alter vzn acmag=0

* ---- ladder side of the input node -------------------------------------------
* five tap switches, the 0 dB tap and the ladder cell's wiring on vip
save v(vipr) v(vinr) i(vtapp) i(vtapn)
alter vtapp acmag=1
alter vtapn acmag=-1
ac dec 10 100k 10meg
let y = -(i(vtapp) - i(vtapn))/(v(vipr) - v(vinr))
wrdata ladder.dat y
.endc
.end
