fukuro-rx model bench: threshold over a repeated 1011

.include cells.sp

* VGA output amplitude at the BER row's input power, set by the bench
.param amplitude=AMPLITUDE
.param bit=1u t_rest=3u t_ramp=20n

vdd vdd 0 {vdd}

* 1011 at the IF through the VGA's output impedance, after 3 us of rest
* Each bit holds two whole IF periods, so the bursts start and stop at zero crossings.
vpat pat 0 pulse(0 1 {t_rest} {t_ramp} {t_ramp} {bit-t_ramp} {4*bit})
vpat2 pat2 0 pulse(0 1 {t_rest+2*bit} {t_ramp} {t_ramp} {2*bit-t_ramp} {4*bit})
bsp sp 0 v = 0.37*{vdd} + {amplitude/2} * sin(6.283185307*2e6*time) * max(v(pat), v(pat2))
bsn sn 0 v = 0.37*{vdd} - {amplitude/2} * sin(6.283185307*2e6*time) * max(v(pat), v(pat2))
rsp sp inp 200
rsn sn inn 200

* demodulator with its own bias
xenv inp inn env thr ib_env vdd 0 envelope
xcmp env thr data ib_cmp vdd 0 comparator
xbias vdd vdd vdd ib_env ib_cmp vcm vdd 0 bias
cw_env env 0 20f
cw_thr thr 0 20f

.control
* Run seven patterns, so that a threshold filter of a few bits has settled in the last
save v(env) v(thr)
tran 10n 31u 0 10n
set wr_singlescale
set wr_vecnames
let env = v(env)
let thr = v(thr)
wrdata pattern.dat env thr
.endc
.end
