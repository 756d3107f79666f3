fukuro-rx LNTA two-port stability

.include ../circuit/fukuro_rx.sp
.csparam z0=50

* core with its bias, loaded by the IF chain
* The whole core is placed so that mu can be judged on the extracted core once it is drawn.
vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd}
xcore p1 if_p if_n lo_p lo_n ib_core vdd_core 0 core
xtia if_p if_n tia_p tia_n vcm ib_tia vdd 0 tia
xvga tia_p tia_n vga_p vga_n vdd vdd vcm ib_vga vdd 0 vga
xbias ib_core ib_tia ib_vga vdd vdd vcm vdd 0 bias

* wire loads as in the top cell
cw_tiap tia_p 0 40f
cw_tian tia_n 0 40f
cw_vcm vcm 0 80f

* LO pins quiet behind the driver's 50 ohm
* Quiet, not held: before the LO starts the switches sit at the 0.6 vdd gate bias and are off
* at ss, which leaves the LNTA output least loaded.
rlop lo_p 0 50
rlon lo_n 0 50

* port 1, the core's rf pin
vs1 s1 0 dc 0 ac 1
r1 s1 e1 50
vam1 e1 p1 0

* port 2, the LNTA output through a DC block, reached by its hierarchical name
vs2 s2 0 dc 0 ac 0
r2 s2 e2 50
cblock e2 f2 1n
vam2 f2 xcore.out 0

.control
set wr_singlescale
set wr_vecnames
* core supply current, LNTA and its bias branches
op
let core_ma = -i(vcore) * 1e3
print core_ma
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
