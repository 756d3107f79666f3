fukuro-rx front-end conversion gain

.include ../circuit/fukuro_rx.sp

* KLU solves this transient about 12% faster than the default solver
.options klu
* Steps of up to 20 ps with a charge tolerance of 1e-12 read the gain within 0.1 dB of a
* 2 ps step, with the LO's breakpoints resolving every edge.
.options chgtol=1e-12

* LO edges as a SKY130 inverter buffer makes them into the switch-gate couplings
.param f_lo=2.438e9 f_rf=2.440e9 t_edge=60p
* -80 dBm available, 63.2 uV EMF behind 50 ohm
.param vs_peak=63.2u

vdd vdd 0 {vdd}
xrx rf_in lo_p lo_n gain1 gain0 data vdd 0 fukuro_rx

* antenna
vrf src 0 dc 0 sin(0 {vs_peak} {f_rf})
rsrc src rf_in 50

* LO through 50 ohm, both phases high while stopped
* lo_p is the complement of lo_n, so that the two share one set of breakpoints. With two
* pulse sources, a 2 ps step cap stopped this transient at an LO edge with a time step of
* 1e-24 s. The parking pulse holds lo_p high until lo_n has fallen.
vlon lo_n_src 0 pulse({vdd} 0 0 {t_edge} {t_edge} {0.5/f_lo-t_edge} {1/f_lo})
vlopark lo_park 0 pulse({vdd} 0 0 {t_edge} {t_edge} 1 2)
blop lo_p_src 0 v = {vdd} - v(lo_n_src) + v(lo_park)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

* maximum gain
vg1 gain1 0 {vdd}
vg0 gain0 0 {vdd}

.control
save v(xrx.vga_p) v(xrx.vga_n)
tran 10p 1.5u 0 20p
let vout = v(xrx.vga_p) - v(xrx.vga_n)
set wr_singlescale
set wr_vecnames
wrdata frontend.dat vout
echo "f_if 2e6" > params.txt
echo "vs_peak 63.2e-6" >> params.txt
echo "t_start 0.5e-6" >> params.txt
echo "t_period 0.5e-6" >> params.txt
.endc
.end
