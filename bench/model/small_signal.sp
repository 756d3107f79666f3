fukuro-rx model bench: noise and IF response

.include cells.sp
* running mixer's IF admittance, g_mix and c_mix, from the chain transient
.include admittance.sp

.param f_rf=2.44e9 f_if=2e6
.csparam rs=50
.csparam f_if={f_if}
.csparam supply={vdd}

vdd vdd 0 {vdd}

* Receiver with one switch held
xl1 rf_in rf coil_q12 l=7.6n
xcore rf if_p if_n lo_p lo_n ib_core vdd 0 core
vsense_p if_p tia_in_p 0
vsense_n if_n tia_in_n 0
xtia tia_in_p tia_in_n tia_p tia_n vcm ib_tia vdd 0 tia
xvga tia_p tia_n vga_p vga_n vdd vdd vcm ib_vga vdd 0 vga
xenv vga_p vga_n env thr ib_env vdd 0 envelope
xcmp env thr data ib_cmp vdd 0 comparator
xbias ib_core ib_tia ib_vga ib_env ib_cmp vcm vdd 0 bias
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
vhold_p HOLD_P 0 {vdd}
vhold_n HOLD_N 0 0

* running mixer admittance, noiseless
gmix tia_in_p tia_in_n tia_in_p tia_in_n {g_mix}
cmix tia_in_p tia_in_n {c_mix}
iif tia_in_n tia_in_p dc 0 ac 0

* IF chain alone, fed by the mixer's Norton current
xtia_if in_p in_n ifa_p ifa_n vcm_if ib_tia_if vdd 0 tia
xvga_if ifa_p ifa_n ifb_p ifb_n gain1 gain0 vcm_if ib_vga_if vdd 0 vga
xenv_if ifb_p ifb_n env_if thr_if ib_env_if vdd 0 envelope
xcmp_if env_if thr_if data_if ib_cmp_if vdd 0 comparator
xbias_if vdd ib_tia_if ib_vga_if ib_env_if ib_cmp_if vcm_if vdd 0 bias
cw_ifap ifa_p 0 40f
cw_ifan ifa_n 0 40f
cw_ifbp ifb_p 0 40f
cw_ifbn ifb_n 0 40f
gmix_if in_p in_n in_p in_n {g_mix}
cmix_if in_p in_n {c_mix}
inorton in_n in_p dc 0 ac 1
vg1 gain1 0 {vdd}
vg0 gain0 0 {vdd}

.control
* RF transconductance into the TIA, switch held
ac lin 1 2.44e9 2.44e9
let gm = abs(i(vsense_p))
echo "gm $&gm" > noise.txt
echo "rs $&rs" >> noise.txt

* RF noise at the LNTA output, referred to the source
noise v(LNTA_OUT) vrf lin 1 2.44e9 2.44e9
let rf_excess = inoise_spectrum^2
echo "rf_excess $&rf_excess" >> noise.txt

* IF noise at the VGA output, referred to the floating source iif
* A source of J drives a difference current of 2 J, so the density doubles.
alter vrf acmag=0
alter iif acmag=1
noise v(vga_p, vga_n) iif lin 1 2e6 2e6
let if_noise = 4 * inoise_spectrum^2
echo "if_noise $&if_noise" >> noise.txt

* IF response per unit difference current, at each gain step
alter iif acmag=0
set wr_singlescale
set wr_vecnames
set numdgt=12
ac dec 40 10k 100meg
let tia = v(ifa_p) - v(ifa_n)
let vga = v(ifb_p) - v(ifb_n)
wrdata response_11.dat tia vga
alter vg0 dc=0
ac dec 40 10k 100meg
let vga = v(ifb_p) - v(ifb_n)
wrdata response_10.dat vga
alter vg1 dc=0
alter vg0 dc=$&supply
ac dec 40 10k 100meg
let vga = v(ifb_p) - v(ifb_n)
wrdata response_01.dat vga
alter vg0 dc=0
ac dec 40 10k 100meg
let vga = v(ifb_p) - v(ifb_n)
wrdata response_00.dat vga
.endc
.end
