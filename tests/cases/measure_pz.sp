Pole-zero sample for the residue measurement
* run in this folder: ngspice -b measure_pz.sp

* two-stage amplifier with feedback and an RC Miller network
vs  sin 0     dc 0 ac 1
r0  sin n0    10k
g3  0 n1 0 n0 1m
r3  n1 0      100k
c3  n1 0      1p
g4  0 sout n1 0 1m
r4  sout 0    100k
c4  sout 0    5p
rz  n1 nz     20k
cz  nz sout   2p
rf  sout n0   10k

.control
set num_threads=1
pz sin 0 sout 0 vol pz
print all > measure_pz.txt
.endc
.end
