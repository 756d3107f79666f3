fukuro-rx supply current with the LO running

.include ../circuit/fukuro_rx.sp

* KLU solves this transient about 12% faster than the default solver
.options klu
* Steps of up to 20 ps with a charge tolerance of 1e-12, as in the front-end bench
.options chgtol=1e-12

* LO edges as a SKY130 inverter buffer makes them into the switch-gate couplings
.param f_lo=2.438e9 t_edge=60p

vdd vdd 0 {vdd}
xrx rf_in lo_p lo_n gain1 gain0 data vdd 0 fukuro_rx

rsrc rf_in 0 50

* lo_p is the complement of lo_n, so that the two share one set of breakpoints. With two
* pulse sources, the front-end bench stopped at an LO edge with a time step of 1e-24 s
* under a 2 ps step cap. The parking pulse holds lo_p high until lo_n has fallen.
vlon lo_n_src 0 pulse({vdd} 0 0 {t_edge} {t_edge} {0.5/f_lo-t_edge} {1/f_lo})
vlopark lo_park 0 pulse({vdd} 0 0 {t_edge} {t_edge} 1 2)
blop lo_p_src 0 v = {vdd} - v(lo_n_src) + v(lo_park)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

vg1 gain1 0 {vdd}
vg0 gain0 0 {vdd}

* The LO drivers are the bench's, so only vdd is counted.
.control
save i(vdd)
tran 10p 200n 0 20p
meas tran idd_avg avg i(vdd) from=100n to=200n
let idd_ma = -idd_avg * 1e3
print idd_ma
.endc
.end
