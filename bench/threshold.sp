* Comparator threshold against IF amplitude

.include ../circuit/envelope.sp
.include ../circuit/comparator.sp

.param ramp=300u peak=90m

* supplies and bias
Vdd vdd 0 {vdd}
Vcm cm 0 {0.37*vdd}
Ienv ib_env 0 10u
Icmp ib_cmp 0 10u

* IF tone with a triangular amplitude ramp
* The ramp is 250 times slower than the threshold filter, so thr follows it and its lag cancels in the mean of the two crossings.
Vamp amp 0 pwl(0 0 {ramp} {peak} {2*ramp} 0)
Bp sp cm v=0.5*v(amp)*sin(2*pi*2e6*time)
Bn sn cm v=-0.5*v(amp)*sin(2*pi*2e6*time)
Rp sp inp 200
Rn sn inn 200

* demodulator
Xenv inp inn env thr ib_env vdd 0 envelope
Xcmp env thr data ib_cmp vdd 0 comparator
Cdata data 0 20f

.control
set num_threads=1
* keep ramp and peak equal to the parameters above
let ramp = 300u
let peak = 90m
save v(data) v(vdd)
tran 10n 600u 0 10n
let half = v(vdd)[0]/2

* Take the first rise and the last fall, so both crossings use the ripple peaks.
meas tran rise_time when v(data)=$&half rise=1 > /dev/null
meas tran fall_time when v(data)=$&half fall=last > /dev/null
let up_mv = 1000*peak*rise_time/ramp
let down_mv = 1000*peak*(2*ramp-fall_time)/ramp
let trip_mv = (up_mv+down_mv)/2
let lag = up_mv-down_mv
echo "crossings up $&up_mv mV, down $&down_mv mV, apart by $&lag mV from the threshold filter lag"
print trip_mv
.endc

.end
