fukuro-rx model bench: front-end transient with the running mixer

.include cells.sp

* KLU solves this transient about 12% faster than the default solver
.options klu
* Steps of up to 20 ps with a charge tolerance of 1e-12, as in the front-end bench
.options chgtol=1e-12

* LO edges as a SKY130 inverter buffer makes them into the switch-gate couplings
.param f_lo=2.438e9 f_rf=2.440e9 f_if=2e6 t_edge=60p
* -80 dBm available, 63.2 uV EMF behind 50 ohm
.param vs_peak=63.2u
* IF current injected between the core and the TIA at twice the IF
* 1 uA gives about 0.1 mV across the TIA inputs and 0.1 V at the VGA output, which stays linear.
.param i_inject=1u
.csparam f_if={f_if}
.csparam vs_peak={vs_peak}
.csparam i_inject={i_inject}

vdd vdd 0 {vdd}

* receiver, placed block by block so that ammeters can sit at the core's IF ports
xl1 rf_in rf coil_q12 l=7.6n
xcore rf core_p core_n lo_p lo_n ib_core vdd 0 core
vcore_p core_p if_p 0
vcore_n core_n if_n 0
xtia if_p if_n tia_p tia_n vcm ib_tia vdd 0 tia
xvga tia_p tia_n vga_p vga_n vdd vdd vcm ib_vga vdd 0 vga
xenv vga_p vga_n env thr ib_env vdd 0 envelope
xcmp env thr data ib_cmp vdd 0 comparator
xbias ib_core ib_tia ib_vga ib_env ib_cmp vcm vdd 0 bias

* wire loads as in the top cell
cw_tiap tia_p 0 40f
cw_tian tia_n 0 40f
cw_vgap vga_p 0 40f
cw_vgan vga_n 0 40f
cw_env env 0 20f
cw_thr thr 0 20f
cw_vcm vcm 0 80f

* antenna
vrf src 0 dc 0 sin(0 {vs_peak} {f_rf})
rsrc src rf_in 50

* LO through 50 ohm, both phases high while stopped
* lo_p is the complement of lo_n, so that the two share one set of breakpoints. With two
* pulse sources, the front-end bench stopped at an LO edge with a time step of 1e-24 s
* under a 2 ps step cap. The parking pulse holds lo_p high until lo_n has fallen.
vlon lo_n_src 0 pulse({vdd} 0 0 {t_edge} {t_edge} {0.5/f_lo-t_edge} {1/f_lo})
vlopark lo_park 0 pulse({vdd} 0 0 {t_edge} {t_edge} 1 2)
blop lo_p_src 0 v = {vdd} - v(lo_n_src) + v(lo_park)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

* injected difference current for the mixer's admittance
* The admittance is read at twice the IF, so that one window holds the tone's response and
* the injection's. It is flat there, because the core's IF ports see the LNTA through the switches.
iinject if_n if_p dc 0 sin(0 {i_inject} {2*f_if})

.control
save v(vga_p) v(vga_n) v(if_p) v(if_n) vcore_p#branch vcore_n#branch
tran 10p 0.9u 0 20p
let vout = v(vga_p) - v(vga_n)
let vif = v(if_p) - v(if_n)
let icore = (i(vcore_p) - i(vcore_n)) / 2
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata chain.dat vout vif icore
echo "f_if $&f_if" > chain.txt
echo "vs_peak $&vs_peak" >> chain.txt
echo "i_inject $&i_inject" >> chain.txt
echo "t_start 0.4e-6" >> chain.txt
echo "t_period 0.5e-6" >> chain.txt
.endc
.end
