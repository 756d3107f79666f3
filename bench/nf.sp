fukuro-rx noise figure estimate

* The blocks are placed one by one so that ammeters can sit between the core and the TIA.
.include ../circuit/fukuro_rx.sp

* Steps of up to 20 ps with a charge tolerance of 1e-12, as in the front-end bench
.options chgtol=1e-12

* LO edges as a SKY130 inverter buffer makes them into the switch-gate couplings
.param f_rf=2.44e9 f_if=2e6 f_lo=2.438e9 t_edge=60p
* running mixer's IF impedance, placed across the TIA inputs once measured
.param g_mix=0 c_mix=0
.csparam rs=50
.csparam f_if={f_if}
.csparam supply={vdd}

vdd vdd 0 {vdd}
xl1 rf_in rf coil_q12 l=7.6n
xcore rf if_p if_n lo_p lo_n ib_core vdd 0 core
vsense_p if_p tia_in_p 0
vsense_n if_n tia_in_n 0
xtia tia_in_p tia_in_n tia_p tia_n vcm ib_tia vdd 0 tia
xvga tia_p tia_n vga_p vga_n vdd vdd vcm ib_vga vdd 0 vga
xenv vga_p vga_n env thr ib_env vdd 0 envelope
xcmp env thr data ib_cmp vdd 0 comparator
xbias ib_core ib_tia ib_vga ib_env ib_cmp vcm vdd 0 bias

* wire loads as in the top cell
cw_tiap tia_p 0 40f
cw_tian tia_n 0 40f
cw_vgap vga_p 0 40f
cw_vgan vga_n 0 40f

* source, noiseless so that only the receiver's noise is referred to it
vrf src 0 dc 0 ac 1
rsrc src rf_in 50 noisy=0

* LO held with lo_p high
rlop lo_p 0 50
rlon lo_n 0 50
vhold_p xcore.xmix.gp 0 {vdd}
vhold_n xcore.xmix.gn 0 0

* Mixer impedance, noiseless
* Parallel conductance and capacitance. An inductive susceptance is placed as a negative
* capacitance, which is exact in the AC and noise runs that use it.
gmix tia_in_p tia_in_n tia_in_p tia_in_n {g_mix}
cmix tia_in_p tia_in_n {c_mix}

* difference current at the TIA input for the IF noise
iif tia_in_n tia_in_p dc 0 ac 1

* Running core for the impedance
* A second core with its own bias, coil, antenna and running LO, driven at its IF
* ports by 2 mV differential at 2 MHz around the TIA input level. It shares only vdd
* with the receiver above, so it adds nothing to that receiver's noise.
xcore_run rf_run ifr_p ifr_n lor_p lor_n ib_run vdd 0 core
xl1_run rf_in_run rf_run coil_q12 l=7.6n
rsrc_run rf_in_run 0 50
xbias_run ib_run vdd vdd vdd vdd vcm_run vdd 0 bias
* lo_p is the complement of lo_n, so that the two share one set of breakpoints. The parking
* pulse holds lo_p high until lo_n has fallen. A behavioural trapezoid, which sets no
* breakpoints, read the running mixer's susceptance 30 times too large with a 40 ps step cap.
vlon_run lor_n_src 0 pulse({vdd} 0 0 {t_edge} {t_edge} {0.5/f_lo-t_edge} {1/f_lo})
vlopark_run lor_park 0 pulse({vdd} 0 0 {t_edge} {t_edge} 1 2)
blop lor_p_src 0 v = {vdd} - v(lor_n_src) + v(lor_park)
rlop_run lor_p_src lor_p 50
rlon_run lor_n_src lor_n 50
vdrive_p drive_p 0 dc {0.37*vdd} sin({0.37*vdd} 1m {f_if})
vdrive_n drive_n 0 dc {0.37*vdd} sin({0.37*vdd} -1m {f_if})
vmeter_p drive_p ifr_p 0
vmeter_n drive_n ifr_n 0

* time points at the window's start and end
vmark mark 0 pwl(0 0 0.2u 0 0.7u 1)
rmark mark 0 1k

.control
* Measure the running mixer's IF impedance over 0.2 to 0.7 us, a whole number of IF, LO and
* image periods after the LO start has settled
save ifr_p ifr_n vmeter_p#branch vmeter_n#branch vsense_p#branch
tran 10p 0.7u 0 20p
let vd = v(ifr_p) - v(ifr_n)
let id = (i(vmeter_p) - i(vmeter_n)) / 2

* Fourier integrals by the trapezoid rule on the simulator's own points. The LO edges
* carry switch currents a thousand times the IF current, and meas integ reads them
* about 2% apart from the trapezoid rule.
let w = 2 * pi * f_if
let basis = cos(w * time) - j(sin(w * time))
let n = length(time)
let weight = 0.5 * (time[1,n-1] - time[0,n-2]) * (time[0,n-2] ge 0.2u)
let yv = vd * basis
let yi = id * basis
let v_phasor = mean(weight * (yv[0,n-2] + yv[1,n-1])) * (n - 1)
let i_phasor = mean(weight * (yi[0,n-2] + yi[1,n-1])) * (n - 1)
let y_run = i_phasor / v_phasor
let g_run = real(y_run)
let b_run = imag(y_run)
echo "mixer IF admittance $&g_run S, $&b_run S"

* Write every digit, because the record is integrated again across the LO edges.
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata mixer.dat vd id
echo "f_if $&f_if" > impedance.txt
echo "t_start 0.2e-6" >> impedance.txt
echo "t_period 0.5e-6" >> impedance.txt
echo "g_placed $&g_run" >> impedance.txt
echo "b_placed $&b_run" >> impedance.txt

* Place it across the TIA inputs, noiseless
let c_run = b_run / w
alterparam g_mix=$&g_run
alterparam c_mix=$&c_run
reset

* Measure the RF transconductance into the TIA
alter iif acmag=0
ac lin 1 2.44e9 2.44e9
let gm = abs(i(vsense_p))
echo "gm $&gm" > noise.txt
echo "rs $&rs" >> noise.txt

* RF noise at the LNTA output, referred to the source
noise v(xcore.out) vrf lin 1 2.44e9 2.44e9
let rf_excess = inoise_spectrum^2
echo "rf_excess $&rf_excess" >> noise.txt

* IF noise at the VGA output, referred to the floating source iif
* A source of J drives a difference current of 2 J, so the density doubles.
alter iif acmag=1
noise v(vga_p, vga_n) iif lin 1 2e6 2e6
let if_noise = 4 * inoise_spectrum^2
echo "if_noise $&if_noise" >> noise.txt
.endc
.end
