TIA loop gain by Tian's method
.include ../circuit/coil.sp
.include ../circuit/lnta.sp
.include ../circuit/mixer.sp
.include ../circuit/core.sp
.include ../circuit/opamp.sp
.include ../circuit/tia_opamp.sp
.include ../circuit/tia.sp
.include ../circuit/vga.sp
.include ../circuit/bias.sp

* TIA opened at the op-amp outputs
* The bias block feeds the op-amps, so each runs at its corner's current. Each LO state
* has its own copy, so that both loops are measured in the same analyses.
.subckt tia_opened inp inn drivep driven loadp loadn ibcore vdd
xbias ibcore ib ibvga ibenvelope ibcomparator vcm vdd 0 bias
venvelope ibenvelope vdd 0
vcomparator ibcomparator vdd 0
cwire vcm 0 80f
xstages inp inn drivep driven loadp loadn vcm ib vdd 0 tia_opamp_stages
xfeedback inp inn loadp loadn 0 tia_feedback

* VGA at maximum gain and the detector input
xvga loadp loadn outp outn vdd vdd vcm ibvga vdd 0 vga
cdetectorp outp 0 1p
cdetectorn outn 0 1p
.ends tia_opened

vsupply vdd 0 {vdd}

* LO running: a conducting switch and the AC-coupled LNTA output
* The capacitors return to ground, because vcm is a divider node and no AC ground.
xrunning inp_running inn_running drivep_running driven_running loadp_running loadn_running
+ ibcore_running vdd tia_opened
vcore ibcore_running vdd 0
rmixerp inp_running mixerp 1.1k
cmixerp mixerp 0 2p
rmixern inn_running mixern 1.1k
cmixern mixern 0 2p

* LO stopped: both phases high through 50 ohm, so both switches are off
xstopped inp_stopped inn_stopped drivep_stopped driven_stopped loadp_stopped loadn_stopped
+ ibcore_stopped vdd tia_opened
xcore rf inp_stopped inn_stopped lo_p lo_n ibcore_stopped vdd 0 core
xl1 rf_in rf coil_q12 l=7.6n
rsource rf_in 0 50
vlo lo 0 {vdd}
rlop lo lo_p 50
rlon lo lo_n 50

* loop probes
vprobep_running loadp_running drivep_running dc 0 ac 1
vproben_running loadn_running driven_running dc 0 ac 1
iprobep_running 0 drivep_running dc 0 ac 0
iproben_running 0 driven_running dc 0 ac 0
vprobep_stopped loadp_stopped drivep_stopped dc 0 ac 1
vproben_stopped loadn_stopped driven_stopped dc 0 ac 1
iprobep_stopped 0 drivep_stopped dc 0 ac 0
iproben_stopped 0 driven_stopped dc 0 ac 0

.control
set num_threads=1
set states = ( running stopped )
save drivep_running driven_running loadp_running loadn_running
save vprobep_running#branch vproben_running#branch
save drivep_stopped driven_stopped loadp_stopped loadn_stopped
save vprobep_stopped#branch vproben_stopped#branch

* differential (180) then common mode (0)
foreach phase 180 0

  * voltage injection
  foreach state $states
    alter @iprobep_{$state}[acmag]=0
    alter @iproben_{$state}[acmag]=0
    alter @vprobep_{$state}[acmag]=1
    alter @vproben_{$state}[acmag]=1
    alter @vproben_{$state}[acphase]=$phase
    alter @iproben_{$state}[acphase]=$phase
  end
  ac dec 20 1e3 1e10
  set voltageplot = $curplot

  * current injection
  foreach state $states
    alter @vprobep_{$state}[acmag]=0
    alter @vproben_{$state}[acmag]=0
    alter @iprobep_{$state}[acmag]=1
    alter @iproben_{$state}[acmag]=1
  end
  ac dec 20 1e3 1e10

  foreach state $states
    let sign = cos($phase*pi/180)
    let tvoltage = -({$voltageplot}.drivep_$state+sign*{$voltageplot}.driven_$state)/({$voltageplot}.loadp_$state+sign*{$voltageplot}.loadn_$state)
    let iload = -(i(vprobep_$state)+sign*i(vproben_$state))/2
    let tcurrent = (1-iload)/iload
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
      echo "no unity crossing for phase $phase with the LO $state"
    else
      if $phase eq 180
        set margin_$state = "$&margin"
        echo "differential loop with the LO $state crosses unity at $&crossing Hz"
      else
        set cmmargin_$state = "$&margin"
        echo "common-mode loop with the LO $state crosses unity at $&crossing Hz"
      end
    end
  end
end

* margins
let pm_deg = $margin_running
let cm_pm_deg = $cmmargin_running
let pm_stopped_deg = $margin_stopped
let cm_pm_stopped_deg = $cmmargin_stopped
print pm_deg
print cm_pm_deg
print pm_stopped_deg
print cm_pm_stopped_deg
.endc
.end
