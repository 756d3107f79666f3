fukuro-rx model bench: RF compression of the LNTA

.include cells.sp

.param f_rf=2.44e9 vs_peak=1m
.csparam f_rf={f_rf}

vdd vdd 0 {vdd}

* Core with one switch held, its IF ports at the TIA input level
xl1 rf_in rf coil_q12 l=7.6n
xcore rf if_p if_n lo_p lo_n ib_core vdd 0 core
xbias ib_core vdd vdd vdd vdd vcm vdd 0 bias
rlop lo_p 0 50
rlon lo_n 0 50
vhold_p HOLD_P 0 {vdd}
vhold_n HOLD_N 0 0
vport_p port_p 0 {0.37*vdd}
vport_n port_n 0 {0.37*vdd}
vmeter_p port_p if_p 0
vmeter_n port_n if_n 0

* antenna
vrf src 0 dc 0 sin(0 {vs_peak} {f_rf})
rsrc src rf_in 50

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
echo "f_rf $&f_rf" > compression.txt
echo "t_start 7.901639344e-9" >> compression.txt
echo "t_period 4.098360656e-9" >> compression.txt
* EMF peaks for -40, -32, -26 and -20 dBm available
let peaks = vector(4)
let peaks[0] = 6.325e-3
let peaks[1] = 15.89e-3
let peaks[2] = 31.70e-3
let peaks[3] = 63.25e-3
foreach step 0 1 2 3
  let peak = peaks[$step]
  alterparam vs_peak=$&peak
  reset
  save vmeter_p#branch
  tran 2p 12n 0 2p
  let current = i(vmeter_p)
  wrdata compression_$step current
  echo "vs_peak_$step $&peak" >> compression.txt
end
.endc
.end
