fukuro-rx decode of 10110100 with the threshold from rest

.include ../circuit/fukuro_rx.sp

* KLU solves this transient about 12% faster than the default solver
.options klu
* Steps of up to 20 ps with a charge tolerance of 1e-12, as in the decode bench
.options chgtol=1e-12

* LO edges as a SKY130 inverter buffer makes them into the switch-gate couplings
.param f_lo=2.438e9 f_rf=2.440e9 t_edge=60p
* -70 dBm available, 200 uV EMF behind 50 ohm
.param vs_peak=200u
.param bit=1u t_first=0.2u
.csparam bit={bit}
.csparam t_first={t_first}
.csparam supply={vdd}

vdd vdd 0 {vdd}
xrx rf_in lo_p lo_n gain1 gain0 data vdd 0 fukuro_rx

* antenna, 10110100 as sines that start and stop at zero crossings of one continuous carrier
vb1 src s1 sin(0 {vs_peak} {f_rf} {t_first})
vb2 s1 s2 sin(0 {-vs_peak} {f_rf} {t_first+bit})
vb3 s2 s3 sin(0 {vs_peak} {f_rf} {t_first+2*bit})
vb4 s3 s4 sin(0 {-vs_peak} {f_rf} {t_first+4*bit})
vb5 s4 s5 sin(0 {vs_peak} {f_rf} {t_first+5*bit})
vb6 s5 0 sin(0 {-vs_peak} {f_rf} {t_first+6*bit})
rsrc src rf_in 50

* LO through 50 ohm, both phases high while stopped
* The LO starts at 0 and the burst 0.2 us later, once the switch gate bias has settled.
* lo_p is the complement of lo_n, so that the two share one set of breakpoints. With
* two pulse sources, this transient stopped at 7.63 us with a time step of 1e-23 s.
* The parking pulse holds lo_p high until lo_n has fallen.
vlon lo_n_src 0 pulse({vdd} 0 0 {t_edge} {t_edge} {0.5/f_lo-t_edge} {1/f_lo})
vlopark lo_park 0 pulse({vdd} 0 0 {t_edge} {t_edge} 1 2)
blop lo_p_src 0 v = {vdd} - v(lo_n_src) + v(lo_park)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

vg1 gain1 0 {vdd}
vg0 gain0 0 {vdd}

* The threshold starts from its no-signal level, the operating point.
.control
echo "decode8: run 1 of 1, the burst (8.3 us with the LO running)"
save v(data)
tran 10p 8.3u 0 20p
set wr_singlescale
set wr_vecnames
let data = v(data)
wrdata decode.dat data
echo "vdd $&supply" > params.txt
echo "bit_period $&bit" >> params.txt
echo "t_first $&t_first" >> params.txt
echo "t_lo 0" >> params.txt
echo "delay 0.3e-6" >> params.txt
echo "n_bits 8" >> params.txt
let k = 1
foreach value 1 0 1 1 0 1 0 0
  echo "bit_$&k $value" >> params.txt
  let k = k + 1
end
.endc
.end
