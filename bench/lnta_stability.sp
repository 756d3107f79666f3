fukuro-rx LNTA two-port stability

.include ../circuit/lnta.sp
.include ../circuit/core.sp
.include ../circuit/bias.sp
.csparam z0=50

vdd vdd 0 {vdd}

* LNTA bias as in the core, fed by the bias block
xbias ib vdd vdd vdd vdd vcm vdd 0 bias
xlbias ib pbias vdd 0 lnta_bias
xlnta p1 p2 pbias vdd 0 lnta

* port 1, the LNTA input behind its own series capacitor
vs1 s1 0 dc 0 ac 1
r1 s1 e1 50
vam1 e1 p1 0

* port 2, the LNTA output through a DC block
vs2 s2 0 dc 0 ac 0
r2 s2 e2 50
cblock e2 f2 1n
vam2 f2 p2 0

.control
set wr_singlescale
set wr_vecnames
ac dec 40 0.1e9 10e9
let v1 = v(p1)
let i1 = i(vam1)
let v2 = v(f2)
let i2 = i(vam2)
wrdata port1.dat v1 i1 v2 i2
alter vs1 acmag=0
alter vs2 acmag=1
ac dec 40 0.1e9 10e9
let v1 = v(p1)
let i1 = i(vam1)
let v2 = v(f2)
let i2 = i(vam2)
wrdata port2.dat v1 i1 v2 i2
echo "z0 $&z0" > params.txt
.endc
.end
