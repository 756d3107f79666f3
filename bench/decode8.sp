fukuro-rx decode of 10110100 with the threshold from rest

.include ../circuit/fukuro_rx.sp

.param f_lo=2.438e9 f_rf=2.440e9 t_edge=20p
* -70 dBm available: 200 uV EMF behind 50 ohm
.param vs_peak=200u
.param bit=1u t_first=1.5u t_ramp=20n
.csparam bit={bit}
.csparam t_first={t_first}
.csparam supply={vdd}

vdd vdd 0 {vdd}
xrx rf_in lo_p lo_n gain1 gain0 data vdd 0 fukuro_rx

* The burst starts 1.5 us after the LO, whose start leaves a DC step in the TIA that the
* VGA's input coupling takes about 1.5 us to lose.
* antenna, 10110100 as sines that start and stop at zero crossings of one continuous carrier
vb1 src s1 sin(0 {vs_peak} {f_rf} {t_first})
vb2 s1 s2 sin(0 {-vs_peak} {f_rf} {t_first+bit})
vb3 s2 s3 sin(0 {vs_peak} {f_rf} {t_first+2*bit})
vb4 s3 s4 sin(0 {-vs_peak} {f_rf} {t_first+4*bit})
vb5 s4 s5 sin(0 {vs_peak} {f_rf} {t_first+5*bit})
vb6 s5 0 sin(0 {-vs_peak} {f_rf} {t_first+6*bit})
rsrc src rf_in 50

* LO through 50 ohm
vlop lo_p_src 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {0.5/f_lo-t_edge} {1/f_lo})
vlon lo_n_src 0 pulse({vdd} 0 0 {t_edge} {t_edge} {0.5/f_lo-t_edge} {1/f_lo})
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

vg1 gain1 0 {vdd}
vg0 gain0 0 {vdd}

* The threshold starts from its no-signal level, the operating point.
.control
save v(data) v(xrx.env) v(xrx.thr)
tran 10p 10u 0 10p
rusage totaltime
set wr_singlescale
set wr_vecnames
let data = v(data)
wrdata decode.dat data
echo "vdd $&supply" > params.txt
echo "bit_period $&bit" >> params.txt
echo "t_first $&t_first" >> params.txt
echo "delay 0.3e-6" >> params.txt
echo "n_bits 8" >> params.txt
let k = 1
foreach value 1 0 1 1 0 1 0 0
  echo "bit_$&k $value" >> params.txt
  let k = k + 1
end
.endc
.end
