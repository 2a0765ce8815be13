Sample data files for the measurement tests
* run in this folder: ngspice -b measure_samples.sp

* differential RC step, tau 10 ns, edge at 20 ns
vp  inp 0  dc 0.6 pulse(0.6 1.1 20n 10p 10p 1 2)
vn  inn 0  dc 0.6 pulse(0.6 0.1 20n 10p 10p 1 2)
rp  inp outp  1k
cp  outp 0    10p
rn  inn outn  1k
cn  outn 0    10p

* open loop, gain 1000, poles at 1 kHz and 10 MHz
vt  lin 0     dc 0 ac 1
g1  0 l1 lin 0  1m
r1  l1 0      100k
c1  l1 0      1.5915n
g2  0 lout l1 0 1m
r2  lout 0    10k
c2  lout 0    1.5915p

* gain table
vg  gin 0     dc 0.05
e0  g0 0 gin 0  1.001
e1  g1 0 gin 0  1.9953
e2  g2 0 gin 0  3.9811
e3  g3 0 gin 0  7.9433
e4  g4 0 gin 0  15.80

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 0.5n 200n 0 0.5n
wrdata measure_tran_step.dat v(outp)-v(outn)

ac dec 10 1 1g
let loop = v(lout)/v(lin)
wrdata measure_ac_loop.dat loop

op
let vin = v(gin)
let vout0 = v(g0)
let vout1 = v(g1)
let vout2 = v(g2)
let vout3 = v(g3)
let vout4 = v(g4)
echo "code vin vout" > measure_function.dat
echo "0 $&vin $&vout0" >> measure_function.dat
echo "1 $&vin $&vout1" >> measure_function.dat
echo "2 $&vin $&vout2" >> measure_function.dat
echo "3 $&vin $&vout3" >> measure_function.dat
echo "4 $&vin $&vout4" >> measure_function.dat
.endc
.end
