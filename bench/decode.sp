fukuro-rx decode of a 1011 OOK burst

.include ../circuit/fukuro_rx.sp

* KLU solves this transient about 12% faster than the default solver
.options klu
* Steps of up to 20 ps with a charge tolerance of 1e-12 read the VGA amplitude of run 1
* within 0.1 dB of a 2 ps step, and the same bits.
.options chgtol=1e-12

* LO edges as a SKY130 inverter buffer makes them into the switch-gate couplings
.param f_lo=2.438e9 f_rf=2.440e9 t_edge=60p t_lo={1/f_lo}
* -70 dBm available, 200 uV EMF behind 50 ohm
.param vs_peak=200u
* gain pins as logic levels, both high for maximum gain
.param gain1_high=1 gain0_high=1
.param bit=1u t_first=0.2u t_ramp=20n
* switches between the three runs
.param lo_on=1 rf_on=1 steady=0 aux_peak=0 thr_start=0.5
.csparam bit={bit}
.csparam t_first={t_first}
.csparam supply={vdd}

vdd vdd 0 {vdd}
xrx rf_in lo_p lo_n gain1 gain0 data vdd 0 fukuro_rx

* antenna, 1011 as sines that start and stop at zero crossings of one continuous carrier
* A behavioural source times a gate read the conversion gain 5 dB high here, so the burst
* is built from plain sine sources, as in the front-end bench.
.param on={rf_on*vs_peak} gated={rf_on*(1-steady)*vs_peak} t_start={(1-steady)*t_first}
vb1 src s1 sin(0 {on} {f_rf} {t_start})
vb2 s1 s2 sin(0 {-gated} {f_rf} {t_first+bit})
vb3 s2 s3 sin(0 {gated} {f_rf} {t_first+2*bit})
vb4 s3 0 sin(0 {-gated} {f_rf} {t_first+4*bit})
rsrc src rf_in 50

* LO through 50 ohm, both phases high while stopped
* The LO starts at 0 and the burst 0.2 us later, once the switch gate bias has settled.
* lo_p is the complement of lo_n, so that the two share one set of breakpoints. With two
* pulse sources, the front-end bench stopped at an LO edge with a time step of 1e-24 s
* under a 2 ps step cap. The parking pulse holds lo_p high until lo_n has fallen.
vlon lo_n_src 0 pulse({lo_on*vdd} 0 0 {t_edge} {t_edge} {0.5*t_lo-t_edge} {t_lo})
vlopark lo_park 0 pulse({lo_on*vdd} 0 0 {t_edge} {t_edge} 1 2)
blop lo_p_src 0 v = {lo_on*vdd} - v(lo_n_src) + v(lo_park)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

vg1 gain1 0 {gain1_high*vdd}
vg0 gain0 0 {gain0_high*vdd}

* Replica demodulator for the threshold's settling run, fed with repeated 1011 at IF, at the VGA
* output amplitude that this corner's chain reaches, through the VGA's output impedance.
vpat pat 0 pulse(0 1 0 {t_ramp} {t_ramp} {bit-t_ramp} {4*bit})
vpat2 pat2 0 pulse(0 1 {2*bit} {t_ramp} {t_ramp} {2*bit-t_ramp} {4*bit})
bauxp auxp_src 0 v = 0.37*{vdd} + {aux_peak/2} * sin(6.283185307*2e6*time) * max(v(pat), v(pat2))
bauxn auxn_src 0 v = 0.37*{vdd} - {aux_peak/2} * sin(6.283185307*2e6*time) * max(v(pat), v(pat2))
rauxp auxp_src auxp 200
rauxn auxn_src auxn 200
xenv_aux auxp auxn env_aux thr_aux ib_env_aux vdd 0 envelope
xcmp_aux env_aux thr_aux data_aux ib_cmp_aux vdd 0 comparator
xbias_aux vdd vdd vdd ib_env_aux ib_cmp_aux vcm_aux vdd 0 bias

.ic v(xrx.thr)={thr_start}

.control
save v(xrx.vga_p) v(xrx.vga_n)

* Measure the VGA output amplitude of this corner, by Fourier integrals over one IF period of a
* steady one, 0.2 us after the LO and the tone start
echo "decode: run 1 of 3, VGA output amplitude (0.7 us with the LO running)"
alterparam steady=1
reset
tran 10p 0.7u 0 20p
let vout = v(xrx.vga_p) - v(xrx.vga_n)
let vsin = vout * sin(6.283185307 * 2e6 * time)
let vcos = vout * cos(6.283185307 * 2e6 * time)
meas tran sin_part integ vsin from=0.2u to=0.7u
meas tran cos_part integ vcos from=0.2u to=0.7u
let aux = 2 / 0.5u * sqrt(sin_part^2 + cos_part^2)
echo "VGA output $&aux V peak differential"

* Settle the replica demodulator's threshold over 50 us of 1011
echo "decode: run 2 of 3, threshold of the replica demodulator (50 us, LO stopped)"
alterparam steady=0
* A stopped LO still sets a breakpoint at every edge, so its period is stretched too.
alterparam lo_on=0
alterparam t_lo=1
alterparam rf_on=0
alterparam aux_peak=$&aux
reset
save v(thr_aux)
tran 10n 50u 0 10n
let thr_level = v(thr_aux)[length(v(thr_aux))-1]
echo "settled threshold $&thr_level V"

* Run the burst with the threshold started at that level
echo "decode: run 3 of 3, the burst (4.3 us with the LO running)"
alterparam lo_on=1
alterparam t_lo=4.101722724e-10
alterparam rf_on=1
alterparam aux_peak=0
alterparam thr_start=$&thr_level
reset
save v(data)
tran 10p 4.3u 0 20p
set wr_singlescale
set wr_vecnames
let data = v(data)
wrdata decode.dat data
echo "vdd $&supply" > params.txt
echo "bit_period $&bit" >> params.txt
echo "t_first $&t_first" >> params.txt
echo "t_lo 0" >> params.txt
echo "delay 0.3e-6" >> params.txt
echo "n_bits 4" >> params.txt
echo "bit_1 1" >> params.txt
echo "bit_2 0" >> params.txt
echo "bit_3 1" >> params.txt
echo "bit_4 1" >> params.txt
.endc
.end
