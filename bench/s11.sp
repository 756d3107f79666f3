fukuro-rx input match with the LO running

.include ../circuit/fukuro_rx.sp

* KLU solves this transient about 12% faster than the default solver
.options klu
* Steps of up to 10 ps with a charge tolerance of 1e-12 read S11 within 0.2 dB of a 2 ps step.
* A 20 ps cap read it 0.6 dB high.
.options chgtol=1e-12

* LO edges as a SKY130 inverter buffer makes them into the switch-gate couplings
.param f_lo=2.438e9 t_edge=60p
* -50 dBm a tone, 2 mV EMF
.param a_tone=2m
* Offsets from the LO in MHz. None is another's image, and all lie on a 2 MHz grid, so a
* 0.5 us window holds whole periods of every tone, the LO and each image. The upper band
* edge, 2.4835 GHz, is bracketed by 2.484 GHz, whose window would otherwise be 2 us.
.param o1=-38 o2=-20 o3=-10 o4=-4 o5=2 o6=6 o7=12 o8=22 o9=46
.csparam f_lo={f_lo}
.csparam t_start=0.15u
.csparam t_period=0.5u

vdd vdd 0 {vdd}
xrx rf_in lo_p lo_n gain1 gain0 data vdd 0 fukuro_rx

* nine tones behind 50 ohm
v1 s1 0 sin(0 {a_tone} {f_lo+o1*1e6})
v2 s2 s1 sin(0 {a_tone} {f_lo+o2*1e6})
v3 s3 s2 sin(0 {a_tone} {f_lo+o3*1e6})
v4 s4 s3 sin(0 {a_tone} {f_lo+o4*1e6})
v5 s5 s4 sin(0 {a_tone} {f_lo+o5*1e6})
v6 s6 s5 sin(0 {a_tone} {f_lo+o6*1e6})
v7 s7 s6 sin(0 {a_tone} {f_lo+o7*1e6})
v8 s8 s7 sin(0 {a_tone} {f_lo+o8*1e6})
v9 s9 s8 sin(0 {a_tone} {f_lo+o9*1e6})
rsrc s9 pin 50
vpin pin rf_in 0

* LO through 50 ohm, both phases high while stopped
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

.control
save v(rf_in) i(vpin)
tran 10p 0.65u 0 10p
let ipin = i(vpin)
set wr_singlescale
set wr_vecnames
let vpin = v(rf_in)
wrdata s11.dat vpin ipin
echo "n_tones 9" > params.txt
echo "z0 50" >> params.txt
echo "t_start $&t_start" >> params.txt
echo "t_period $&t_period" >> params.txt
let k = 1
foreach offset -38 -20 -10 -4 2 6 12 22 46
  let f = f_lo + $offset * 1e6
  echo "f_$&k $&f" >> params.txt
  let k = k + 1
end
.endc
.end
