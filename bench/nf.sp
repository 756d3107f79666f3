fukuro-rx noise figure estimate

* The blocks are placed one by one so that ammeters can sit between the core and the TIA.
.include ../circuit/fukuro_rx.sp

.param f_rf=2.44e9 f_if=2e6
.csparam rs=50

vdd vdd 0 {vdd}
xl1 rf_in rf coil_q12 l=7.6n
xcore rf if_p if_n lo_p lo_n ib_core vdd 0 core
vsense_p if_p tia_in_p 0
vsense_n if_n tia_in_n 0
xtia tia_in_p tia_in_n tia_p tia_n vcm ib_tia vdd 0 tia
xvga tia_p tia_n vga_p vga_n vdd vdd vcm ib_vga vdd 0 vga
xenv vga_p vga_n env thr ib_env vdd 0 envelope
xcmp env thr data ib_cmp vdd 0 comparator
xbias ib_core ib_tia ib_vga ib_env ib_cmp vcm vdd 0 bias

* wire loads as in the top cell
cw_rf rf 0 30f
cw_ifp if_p 0 60f
cw_ifn if_n 0 60f
cw_tiap tia_p 0 40f
cw_tian tia_n 0 40f
cw_vgap vga_p 0 40f
cw_vgan vga_n 0 40f

* source, noiseless so that only the receiver's noise is referred to it
vrf src 0 dc 0 ac 1
rsrc src rf_in 50 noisy=0

* LO held with lo_p high
rlop lo_p 0 50
rlon lo_n 0 50
vhold_p xcore.xmix.gp 0 {vdd}
vhold_n xcore.xmix.gn 0 0

* difference current at the TIA input for the IF noise
iif tia_in_n tia_in_p dc 0 ac 1

.control
* RF transconductance into the TIA
alter iif acmag=0
ac lin 1 2.44e9 2.44e9
let gm = abs(i(vsense_p))
echo "gm $&gm" > noise.txt
echo "rs $&rs" >> noise.txt

* RF noise at the LNTA output, referred to the source
noise v(xcore.out) vrf lin 1 2.44e9 2.44e9
let rf_excess = inoise_spectrum^2
echo "rf_excess $&rf_excess" >> noise.txt

* IF noise at the VGA output, referred to the floating source iif
* A source of J drives a difference current of 2 J, so the density doubles.
alter iif acmag=1
noise v(vga_p, vga_n) iif lin 1 2e6 2e6
let if_noise = 4 * inoise_spectrum^2
echo "if_noise $&if_noise" >> noise.txt
.endc
.end
