fukuro-rx decode of 10110100 with the threshold from rest

.include ../circuit/fukuro_rx.sp

.param f_lo=2.438e9 f_rf=2.440e9 t_edge=20p
* -70 dBm available: 200 uV EMF behind 50 ohm
.param vs_peak=200u
.param bit=1u t_first=0.3u t_ramp=20n
.csparam bit={bit}
.csparam t_first={t_first}
.csparam supply={vdd}

vdd vdd 0 {vdd}
xrx rf_in lo_p lo_n gain1 gain0 data vdd 0 fukuro_rx

* antenna, 10110100 with 20 ns edges
vbits bits 0 pwl(0 0 {t_first} 0 {t_first+t_ramp} 1
+ {t_first+bit} 1 {t_first+bit+t_ramp} 0
+ {t_first+2*bit} 0 {t_first+2*bit+t_ramp} 1
+ {t_first+4*bit} 1 {t_first+4*bit+t_ramp} 0
+ {t_first+5*bit} 0 {t_first+5*bit+t_ramp} 1
+ {t_first+6*bit} 1 {t_first+6*bit+t_ramp} 0)
brf src 0 v = {vs_peak} * sin(6.283185307*{f_rf}*time) * v(bits)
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
tran 10p 9u 0 10p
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
