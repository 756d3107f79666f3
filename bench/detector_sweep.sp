* Detector output against IF amplitude

.include ../circuit/envelope.sp
.include ../circuit/comparator.sp

.param amplitude=0

* supplies and bias
Vdd vdd 0 {vdd}
Vcm cm 0 {0.37*vdd}
Ienv ib_env 0 10u
Icmp ib_cmp 0 10u

* steady IF tone
Vp sp cm sin(0 {amplitude/2} 2meg)
Vn sn cm sin(0 {-amplitude/2} 2meg)
Rp sp inp 200
Rn sn inn 200

* demodulator
Xenv inp inn env thr ib_env vdd 0 envelope
Xcmp env thr data ib_cmp vdd 0 comparator
Cdata data 0 20f

.control
set num_threads=1
option noinit
save v(env) v(xenv.rep)
echo "amplitude (mV peak differential), env minus replica (mV), rise from no signal (mV)"

* Average the last two microseconds, after the envelope filter has settled.
let rest = 0
let below = 0
let above = 0
foreach level 0 0.015 0.02 0.025 0.03 0.04 0.06 0.08 0.1 0.15 0.22 0.3 0.5
  alterparam amplitude = $level
  reset
  tran 10n 12u 0 10n
  let output = v(env)-v(xenv.rep)
  meas tran average avg output from=10u to=12u > /dev/null
  let millivolts = 1000*average
  if $level = 0
    let rest = millivolts
  end
  if $level = 0.015
    let below = millivolts
  end
  if $level = 0.025
    let above = millivolts
  end
  let rise = millivolts-rest
  let shown = 1000*$level
  echo "  $&shown  $&millivolts  $&rise"
  destroy all
end

* Take the slope between 15 and 25 mV, where the comparator trips at ss_cold.
let detector_gain = (above-below)/10
print detector_gain
.endc

.end
