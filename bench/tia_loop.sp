TIA loop gain by Tian's method
.include ../circuit/opamp.sp
.include ../circuit/tia_opamp.sp
.include ../circuit/tia.sp
.include ../circuit/vga.sp
.include ../circuit/bias.sp

* supplies and references
* The bias block feeds the op-amps, so each runs at its corner's current.
vsupply vdd 0 {vdd}
xbias ibcore ib ibvga ibenvelope ibcomparator vcm vdd 0 bias
vcore ibcore vdd 0
venvelope ibenvelope vdd 0
vcomparator ibcomparator vdd 0
cwire vcm 0 80f
vgain1 gain1 0 {vdd}
vgain0 gain0 0 {vdd}

* mixer source, switch and AC-coupled LNTA output
* The capacitors return to ground, because vcm is a divider node and no AC ground.
rmixerp inp mixerp 1.1k
cmixerp mixerp 0 2p
rmixern inn mixern 1.1k
cmixern mixern 0 2p

* TIA opened at the op-amp outputs
xstages inp inn drivep driven loadp loadn vcm ib vdd 0 tia_opamp_stages
xfeedback inp inn loadp loadn 0 tia_feedback
vprobep loadp drivep dc 0 ac 1
vproben loadn driven dc 0 ac 1
iprobep 0 drivep dc 0 ac 0
iproben 0 driven dc 0 ac 0

* VGA at maximum gain and the detector input
xvga loadp loadn outp outn gain1 gain0 vcm ibvga vdd 0 vga
cdetectorp outp 0 1p
cdetectorn outn 0 1p

.control
set num_threads=1
save drivep driven loadp loadn vprobep#branch vproben#branch

* differential (180) then common mode (0)
foreach phase 180 0
  alter @iprobep[acmag]=0
  alter @iproben[acmag]=0
  alter @vprobep[acmag]=1
  alter @vproben[acmag]=1
  alter @vproben[acphase]=$phase
  alter @iproben[acphase]=$phase
  ac dec 20 1e3 1e10
  let sign = cos($phase*pi/180)
  let tvoltage = -(v(drivep)+sign*v(driven))/(v(loadp)+sign*v(loadn))
  set voltageplot = $curplot

  alter @vprobep[acmag]=0
  alter @vproben[acmag]=0
  alter @iprobep[acmag]=1
  alter @iproben[acmag]=1
  ac dec 20 1e3 1e10
  let sign = cos($phase*pi/180)
  let iload = -(i(vprobep)+sign*i(vproben))/2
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
    echo "no unity crossing for phase $phase"
  else
    if $phase eq 180
      set marginvalue = "$&margin"
      echo "differential loop crosses unity at $&crossing Hz"
    else
      set cmmarginvalue = "$&margin"
      echo "common-mode loop crosses unity at $&crossing Hz"
    end
  end
end

let pm_deg = $marginvalue
let cm_pm_deg = $cmmarginvalue
print pm_deg
print cm_pm_deg
.endc
.end
