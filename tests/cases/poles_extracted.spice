* pga_ota, extracted by Magic
* A cut-down extracted-style OTA netlist: flattened subcell nets carry the
* xcore_ prefix, devices are split into fingers with drain and source in
* either order, the rppd of half a is two segments through an unnamed net, and
* Cc2 of half a is two MIM devices with a wiring capacitor beside them.
.subckt pga_ota vip vin outp outn vcmfb vbn vbnc1 vbnc vrc vdd vss
X0 xcore_k1a vip tail1 vss sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X1 tail1 vin xcore_k1b vss sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X2 xcore_n1a vbnc1 xcore_k1a vss sg13_lv_nmos ad=2.72p pd=16.7u as=2.72p ps=16.7u w=8u l=0.5u pre_layout=0
X3 xcore_n2a xcore_n1a vdd vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X4 xcore_n1a cm1 vdd vdd sg13_lv_pmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=2u pre_layout=0
X5 xcore_za1 vrc xcore_n1a vss sg13_lv_nmos ad=1.751p pd=10.98u as=1.751p ps=10.98u w=5.15u l=1u pre_layout=0
X6 xcore_za1 net_12_4_90_1 vss rppd l=5u w=1u b=0
X7 net_12_4_90_1 xcore_za2 vss rppd l=5u w=1u b=0
X8 xcore_za2 xcore_n2a cap_cmim l=52.5u w=52.5u
X9 vdd xcore_n1a xcore_n2a vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X10 xcore_n2a xcore_za2 cap_cmim l=52.5u w=52.5u
X11 xcore_n1a xcore_c3a cap_cmim l=9u w=9u
X12 vss vss vss vss sg13_lv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X13 xcore_n1b vbnc1 xcore_k1b vss sg13_lv_nmos ad=2.72p pd=16.7u as=2.72p ps=16.7u w=8u l=0.5u pre_layout=0
X14 xcore_n2b xcore_n1b vdd vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p
+ ps=16.68u w=16u l=1u ng=2 pre_layout=0
X15 xcore_n1b cm1 vdd vdd sg13_lv_pmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=2u pre_layout=0
X16 xcore_n1b vrc xcore_zb1 vss sg13_lv_nmos ad=1.751p pd=10.98u as=1.751p
+ ps=10.98u w=5.15u l=1u pre_layout=0
X17 xcore_zb2 xcore_zb1 vss rppd l=10u w=1u b=0
X18 xcore_zb2 xcore_n2b cap_cmim l=105u w=105u
X19 xcore_n1b xcore_c3b cap_cmim l=9u w=9u
X20 xcore_c3a vbnc xcore_c3x vss sg13_lv_nmos ad=6.8p pd=40.7u as=6.8p ps=40.7u w=20u l=0.5u pre_layout=0
X21 net_40_2_11_7 cm1 vss rhigh l=42.5u w=0.5u b=0
Cw0 xcore_za2 xcore_n2a 16.8f
Cw1 xcore_za1 xcore_n2a 0.25f
Cw2 vip xcore_k1a 1.2e-15
Cw3 xcore_zb2 vss 3.1f
Cw4 vip vss 0.4f
Rfloat0 net_40_2_11_7 0 1e15
.ends pga_ota
