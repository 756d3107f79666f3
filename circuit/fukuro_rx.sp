* fukuro-rx receiver

.include coil.sp
.include lnta.sp
.include mixer.sp
.include core.sp
.include bias.sp
.include opamp.sp
.include tia_opamp.sp
.include tia.sp
.include vga.sp
.include envelope.sp
.include comparator.sp

.subckt fukuro_rx rf_in lo_p lo_n gain1 gain0 data vdd vss

* input match, off the core
* 7.6 nH, 116 ohm at 2.44 GHz, with C1 the series arm of a Q of 2 match
xl1 rf_in rf coil_q12 l=7.6n

* RF and LO
xcore rf if_p if_n lo_p lo_n ib_core vdd vss core

* IF chain
xtia if_p if_n tia_p tia_n vcm ib_tia vdd vss tia
xvga tia_p tia_n vga_p vga_n gain1 gain0 vcm ib_vga vdd vss vga

* OOK demodulator
xenv vga_p vga_n env thr ib_env vdd vss envelope
xcmp env thr data ib_cmp vdd vss comparator

xbias ib_core ib_tia ib_vga ib_env ib_cmp vcm vdd vss bias

* wire load estimates
* Placed here, never in a leaf, so that a drawn leaf stays LVS-clean. The core's own nets
* (rf, lo_p, lo_n, if_p, if_n) carry none, because the core is simulated from its extraction.
cw_tiap tia_p vss 40f
cw_tian tia_n vss 40f
cw_vgap vga_p vss 40f
cw_vgan vga_n vss 40f
cw_env env vss 20f
cw_thr thr vss 20f
cw_vcm vcm vss 80f
.ends fukuro_rx
