VGA loop gain by Tian's method at every gain step
.include ../circuit/opamp.sp
.include ../circuit/tia_opamp.sp
.include ../circuit/tia.sp
.include ../circuit/vga.sp
.include ../circuit/bias.sp

* supplies and references
* The bias block feeds the op-amps, so each runs at its corner's current.
vsupply vdd 0 {vdd}
xbias ibcore ibtia ib ibenvelope ibcomparator vcm vdd 0 bias
vcore ibcore vdd 0
venvelope ibenvelope vdd 0
vcomparator ibcomparator vdd 0
cwire vcm 0 80f
vgain1 gain1 0 {vdd}
vgain0 gain0 0 {vdd}

* TIA with the mixer source
rmixerp mixerinp mixerp 1.1k
cmixerp mixerp 0 2p
rmixern mixerinn mixern 1.1k
cmixern mixern 0 2p
xtia mixerinp mixerinn tiap tian vcm ibtia vdd 0 tia

* VGA opened at the op-amp outputs
xnetwork tiap tian sump sumn loadp loadn gain1 gain0 vdd 0 vga_network
xstages sump sumn drivep driven loadp loadn vcm ib vdd 0 opamp_stages
vprobep loadp drivep dc 0 ac 1
vproben loadn driven dc 0 ac 1
iprobep 0 drivep dc 0 ac 0
iproben 0 driven dc 0 ac 0

* detector input
cdetectorp loadp 0 1p
cdetectorn loadn 0 1p

.control
set num_threads=1
save drivep driven loadp loadn vprobep#branch vproben#branch vdd
op
let supplylevel = v(vdd)
set supply = "$&supplylevel"
set worstdm = 1000
set worstcm = 1000
set worstdmstep = "none"
set worstcmstep = "none"

foreach bit1 1 0
 foreach bit0 1 0
  let level1 = $bit1*$supply
  let level0 = $bit0*$supply
  alter vgain1 dc = $&level1
  alter vgain0 dc = $&level0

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

    * keep the worst step
    if found eq 0
      echo "step $bit1$bit0 phase $phase has no unity crossing"
      set failed = 1
    else
      echo "step $bit1$bit0 phase $phase crosses unity at $&crossing Hz with $&margin degrees"
      if $phase eq 180
        if margin lt $worstdm
          set worstdm = "$&margin"
          set worstdmstep = "gain1 $bit1 gain0 $bit0"
        end
      else
        if margin lt $worstcm
          set worstcm = "$&margin"
          set worstcmstep = "gain1 $bit1 gain0 $bit0"
        end
      end
    end
  end
 end
end

echo "worst differential step is $worstdmstep"
echo "worst common-mode step is $worstcmstep"
if $?failed
  echo "a loop did not cross unity, so no margin is printed"
else
  let pm_deg = $worstdm
  let cm_pm_deg = $worstcm
  print pm_deg
  print cm_pm_deg
end
.endc
.end
