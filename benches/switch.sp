switch on-resistance bench
* ==============================================================================
* switch.sp : on-resistance of the tap, force, sense and pad gates
* ==============================================================================

.include circuits/pga_ladder.spice
.include circuits/pga_testbus.spice

vdd vdd 0 {vdd}

* gate controls, every gate closed
rhi vdd on  50
rlo 0   off 50

* common terminal voltage, swept
vsw sw 0 0.6

* 1 uA through each gate from a to b
.subckt switch_probe a b sw
ra sw a 50
ib b 0 1u
.ends switch_probe

xtap   ta tb on off vdd 0 pga_ladder_tap
xforce fa fb on off vdd 0 pga_testbus_force
xsense sa sb on off vdd 0 pga_testbus_sense
xpad   pa pb on off vdd 0 pga_testbus_pad

xprobetap   ta tb sw switch_probe
xprobeforce fa fb sw switch_probe
xprobesense sa sb sw switch_probe
xprobepad   pa pb sw switch_probe

.control
set wr_singlescale
set wr_vecnames
dc vsw 0.3 0.9 0.01

* resistance in kohm over the sweep
let rtap   = (v(ta) - v(tb)) / 1e-3
let rforce = (v(fa) - v(fb)) / 1e-3
let rsense = (v(sa) - v(sb)) / 1e-3
let rpad   = (v(pa) - v(pb)) / 1e-3
wrdata ron.dat rtap rforce rsense rpad
.endc

.end
