LNTA bias servo loop gain by Tian's method

.include ../circuit/fukuro_rx.sp

vdd vdd 0 {vdd}

* core, its bias opened at the servo input
* The core's parts are placed one by one, wired as in the core, so that the probe can sit
* between the replica and the servo. It is a 0 V source and a 0 A source, so the operating
* point stays the core's.
xservo ib_core rep_servo pbias vdd 0 lnta_servo
xreplica rep_replica pbias vdd 0 lnta_replica
vprobe rep_servo rep_replica dc 0 ac 1
iprobe 0 rep_replica dc 0 ac 0
xlnta rf out pbias vdd 0 lnta
xrlo1 vdd vlo 0 sky130_fd_pr__res_high_po w=0.5 l=120
xrlo2 vlo 0 0 sky130_fd_pr__res_high_po w=0.5 l=180
xmix out if_p if_n lo_p lo_n vlo 0 mixer

* antenna, coil and quiet LO as in the receiver
rsrc rf_in 0 50
xl1 rf_in rf coil_q12 l=7.6n
rlop lo_p 0 50
rlon lo_n 0 50

* IF chain and bias
xtia if_p if_n tia_p tia_n vcm ib_tia vdd 0 tia
xvga tia_p tia_n vga_p vga_n vdd vdd vcm ib_vga vdd 0 vga
xbias ib_core ib_tia ib_vga vdd vdd vcm vdd 0 bias

* wire loads: those of the top cell on tia and vcm, and on the core's own nets estimates
* that stand in for its extraction, since this bench places the core's schematic parts
cw_rf rf 0 30f
cw_lop lo_p 0 40f
cw_lon lo_n 0 40f
cw_ifp if_p 0 60f
cw_ifn if_n 0 60f
cw_tiap tia_p 0 40f
cw_tian tia_n 0 40f
cw_vcm vcm 0 80f

* MIM bottom plates on the core's ports, as drawn
cbp_rf rf 0 73f
cbp_lop lo_p 0 10f
cbp_lon lo_n 0 10f

.control
save rep_servo rep_replica vprobe#branch

* voltage injection
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 20 1e3 1e10
let tvoltage = -v(rep_replica)/v(rep_servo)
set voltageplot = $curplot

* current injection
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1e3 1e10
let iload = -i(vprobe)
let tcurrent = (1-iload)/iload
let tvoltage = {$voltageplot}.tvoltage
let loop = (tvoltage*tcurrent-1)/(tvoltage+tcurrent+2)

* find the first unity crossing
let magnitude = db(loop)
let phasedeg = 180/pi*cph(loop)
* Refer the phase to its low-frequency value. A loop that starts at an odd number
* of half turns is positive feedback, and its margin is its lag from there, never positive.
let halfturns = nint(phasedeg[0] / 180)
let regenerative = halfturns - 2 * floor(halfturns / 2)
let phasedeg = phasedeg - 180 * halfturns - 180 * regenerative
let dc_gain_db = magnitude[0]
let k = 1
let found = 0
while k lt length(magnitude)
  if found eq 0
    if magnitude[k] lt 0
      if magnitude[k-1] ge 0
        let fraction = magnitude[k-1]/(magnitude[k-1]-magnitude[k])
        let margin = 180+phasedeg[k-1]+fraction*(phasedeg[k]-phasedeg[k-1])
        * A phase that leads its low-frequency value at the crossing comes from an
        * unstable inner loop, so the margin is wrapped to a negative one.
        if margin gt 180
          let margin = margin - 360
        end
        let crossing = real(frequency[k-1])*(real(frequency[k])/real(frequency[k-1]))^fraction
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found eq 0
  echo "no unity crossing"
else
  echo "servo loop crosses unity at $&crossing Hz"
  let pm_deg = margin
  print dc_gain_db
  print pm_deg
end
.endc
.end
