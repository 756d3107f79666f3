fukuro-rx start-up from a dead supply

.include ../circuit/fukuro_rx.sp

.param t_ramp=1u powered=0
.csparam t_ramp={t_ramp}

* 0 to vdd in 1 us
vdd vdd 0 pwl(0 {powered*vdd} {t_ramp} {vdd})
xrx rf_in lo_p lo_n gain1 gain0 data vdd 0 fukuro_rx
rsrc rf_in 0 50
rlop lo_p 0 50
rlon lo_n 0 50
vg1 gain1 vdd 0
vg0 gain0 vdd 0

.control
* reference levels from the operating point at full supply
alterparam powered=1
reset
op
let level = v(xrx.xbias.ng1)
set ref_bias = "$&level"
let level = v(xrx.vcm)
set ref_vcm = "$&level"
let level = v(xrx.xcore.out)
set ref_lnta = "$&level"
let level = (v(xrx.tia_p) + v(xrx.tia_n)) / 2
set ref_tia = "$&level"
let level = (v(xrx.vga_p) + v(xrx.vga_n)) / 2
set ref_vga = "$&level"
let level = v(xrx.env)
set ref_env = "$&level"
echo "operating point: bias $ref_bias, vcm $ref_vcm, LNTA $ref_lnta, TIA $ref_tia, VGA $ref_vga, envelope $ref_env V"

* ramp from 0 V with no operating point
alterparam powered=0
reset
tran 10n 30u uic
let bad = abs(v(xrx.xbias.ng1) / $ref_bias - 1) gt 0.05
let bad = bad + (abs(v(xrx.vcm) / $ref_vcm - 1) gt 0.05)
let bad = bad + (abs(v(xrx.xcore.out) / $ref_lnta - 1) gt 0.05)
let bad = bad + (abs((v(xrx.tia_p) + v(xrx.tia_n)) / 2 / $ref_tia - 1) gt 0.05)
let bad = bad + (abs((v(xrx.vga_p) + v(xrx.vga_n)) / 2 / $ref_vga - 1) gt 0.05)
let bad = bad + (abs(v(xrx.env) / $ref_env - 1) gt 0.05)
let last_bad = vecmax(time * (bad gt 0))
let settle_us = (last_bad - 0.9 * t_ramp) * 1e6
print settle_us
.endc
.end
