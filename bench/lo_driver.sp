fukuro-rx LO edge from a SKY130 buffer into the core's LO ports

* The LO benches drive lo_p and lo_n from ideal trapezoids through 50 ohm. Here a three-stage
* 1.8 V inverter buffer stands in for each trapezoid, behind the same 50 ohm, and the edge is
* measured at the buffer output, the node that those sources stand for. With the extracted
* core at tt, 27 C, the 10-90% edges were 56 ps rising and 45 ps falling, and the 20-80% edges
* 36 ps and 31 ps. A 60 ps linear ramp has 48 ps and 36 ps, so the LO benches use 60 ps.
.include ../circuit/fukuro_rx.sp

.param f_lo=2.438e9
.csparam supply={vdd}

vdd vdd 0 {vdd}
xrx rf_in lo_p lo_n gain1 gain0 data vdd 0 fukuro_rx
rsrc rf_in 0 50
vg1 gain1 0 {vdd}
vg0 gain0 0 {vdd}

* oscillator phases, 0.9 V peak around mid-supply
vosc_p osc_p 0 sin({0.5*vdd} {0.5*vdd} {f_lo})
vosc_n osc_n 0 sin({0.5*vdd} {-0.5*vdd} {f_lo})

* buffer stage, pfet 2.3 times the nfet for its lower mobility
.subckt lo_inverter in out vdd vss wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends lo_inverter

* buffer for each phase, a fan-out of about 4 a stage
* The last stage drives about 0.15 pF: the switch gate behind its 1 pF coupling capacitor, the
* capacitor's bottom plate and its own drains.
xi1p osc_p a1p vdd 0 lo_inverter wn=0.7 wp=1.6
xi2p a1p a2p vdd 0 lo_inverter wn=3 wp=7
xi3p a2p drv_p vdd 0 lo_inverter wn=12 wp=28
rlop drv_p lo_p 50

xi1n osc_n a1n vdd 0 lo_inverter wn=0.7 wp=1.6
xi2n a1n a2n vdd 0 lo_inverter wn=3 wp=7
xi3n a2n drv_n vdd 0 lo_inverter wn=12 wp=28
rlon drv_n lo_n 50

.control
save v(drv_p) v(drv_n) v(lo_p)
tran 1p 6n 0 1p
let lo10 = 0.1 * supply
let lo20 = 0.2 * supply
let lo80 = 0.8 * supply
let lo90 = 0.9 * supply

* Measure the tenth cycle's edges at the buffer output
meas tran r10 when v(drv_p)=$&lo10 rise=10
meas tran r90 when v(drv_p)=$&lo90 rise=10
meas tran r20 when v(drv_p)=$&lo20 rise=10
meas tran r80 when v(drv_p)=$&lo80 rise=10
meas tran f90 when v(drv_p)=$&lo90 fall=10
meas tran f10 when v(drv_p)=$&lo10 fall=10
meas tran f80 when v(drv_p)=$&lo80 fall=10
meas tran f20 when v(drv_p)=$&lo20 fall=10
let rise_10_90 = (r90 - r10) * 1e12
let fall_10_90 = (f10 - f90) * 1e12
let rise_20_80 = (r80 - r20) * 1e12
let fall_20_80 = (f20 - f80) * 1e12
print rise_10_90 fall_10_90 rise_20_80 fall_20_80

* Measure the swing at the LO port
meas tran lo_max max v(lo_p) from=4n to=6n
meas tran lo_min min v(lo_p) from=4n to=6n
.endc
.end
