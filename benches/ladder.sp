pga_ladder tap ratio bench
* ==============================================================================
* ladder.sp : DC tap ratios of pga_ladder over the five codes
* ==============================================================================

.include circuits/pga_ladder.spice

* tight tolerances, the figures are read to 1e-4 dB
.options reltol=1e-7 abstol=1e-15 vntol=1e-9

vdd vdd 0 {vdd}

* ladder ends, inputs 0.25 V above and outputs 0.25 V below the common mode
vhi hi 0 0.85
vlo lo 0 0.35

* code 0, one ladder copy per code
rinp0    hi  inp0    50
rinn0    lo  inn0    50
routp0    hi  outp0    50
routn0    lo  outn0    50
rsel00 vdd sel00 50
rsel01 0   sel01 50
rsel02 0   sel02 50
rsel03 0   sel03 50
rsel04 0   sel04 50
x0 inp0 inn0 outp0 outn0 vip0 vin0 sel00 sel01 sel02 sel03 sel04 vdd 0 pga_ladder

* code 1, one ladder copy per code
rinp1    hi  inp1    50
rinn1    lo  inn1    50
routp1    hi  outp1    50
routn1    lo  outn1    50
rsel10 0   sel10 50
rsel11 vdd sel11 50
rsel12 0   sel12 50
rsel13 0   sel13 50
rsel14 0   sel14 50
x1 inp1 inn1 outp1 outn1 vip1 vin1 sel10 sel11 sel12 sel13 sel14 vdd 0 pga_ladder

* code 2, one ladder copy per code
rinp2    hi  inp2    50
rinn2    lo  inn2    50
routp2    hi  outp2    50
routn2    lo  outn2    50
rsel20 0   sel20 50
rsel21 0   sel21 50
rsel22 vdd sel22 50
rsel23 0   sel23 50
rsel24 0   sel24 50
x2 inp2 inn2 outp2 outn2 vip2 vin2 sel20 sel21 sel22 sel23 sel24 vdd 0 pga_ladder

* code 3, one ladder copy per code
rinp3    hi  inp3    50
rinn3    lo  inn3    50
routp3    hi  outp3    50
routn3    lo  outn3    50
rsel30 0   sel30 50
rsel31 0   sel31 50
rsel32 0   sel32 50
rsel33 vdd sel33 50
rsel34 0   sel34 50
x3 inp3 inn3 outp3 outn3 vip3 vin3 sel30 sel31 sel32 sel33 sel34 vdd 0 pga_ladder

* code 4, one ladder copy per code
rinp4    hi  inp4    50
rinn4    lo  inn4    50
routp4    hi  outp4    50
routn4    lo  outn4    50
rsel40 0   sel40 50
rsel41 0   sel41 50
rsel42 0   sel42 50
rsel43 0   sel43 50
rsel44 vdd sel44 50
x4 inp4 inn4 outp4 outn4 vip4 vin4 sel40 sel41 sel42 sel43 sel44 vdd 0 pga_ladder

.control
op

* tap fraction from the input end, read at the ladder terminals
let fp = (v(inp0) - v(vip0)) / (v(inp0) - v(outn0))
let fn = (v(inn0) - v(vin0)) / (v(inn0) - v(outp0))
let ep0 = 20 * log10((1 - fp) / fp) - 0
let en0 = 20 * log10((1 - fn) / fn) - 0
let fp = (v(inp1) - v(vip1)) / (v(inp1) - v(outn1))
let fn = (v(inn1) - v(vin1)) / (v(inn1) - v(outp1))
let ep6 = 20 * log10((1 - fp) / fp) - 6
let en6 = 20 * log10((1 - fn) / fn) - 6
let fp = (v(inp2) - v(vip2)) / (v(inp2) - v(outn2))
let fn = (v(inn2) - v(vin2)) / (v(inn2) - v(outp2))
let ep12 = 20 * log10((1 - fp) / fp) - 12
let en12 = 20 * log10((1 - fn) / fn) - 12
let fp = (v(inp3) - v(vip3)) / (v(inp3) - v(outn3))
let fn = (v(inn3) - v(vin3)) / (v(inn3) - v(outp3))
let ep18 = 20 * log10((1 - fp) / fp) - 18
let en18 = 20 * log10((1 - fn) / fn) - 18
let fp = (v(inp4) - v(vip4)) / (v(inp4) - v(outn4))
let fn = (v(inn4) - v(vin4)) / (v(inn4) - v(outp4))
let ep24 = 20 * log10((1 - fp) / fp) - 24
let en24 = 20 * log10((1 - fn) / fn) - 24

echo "ep0 en0 ep6 en6 ep12 en12 ep18 en18 ep24 en24" > ladder.dat
echo "$&ep0 $&en0 $&ep6 $&en6 $&ep12 $&en12 $&ep18 $&en18 $&ep24 $&en24" >> ladder.dat
.endc

.end
