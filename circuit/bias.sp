* Constant-gm bias and common-mode reference

.subckt bias ib_core ib_tia ib_vga ib_env ib_cmp vcm vdd vss

* pfet mirror
* lvt 48 um x 2 um for a Vsg that leaves the nfet pair headroom at 1.62 V and -40 C, 96 um^2 for matching
xp1 ng1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6 ad=7.0 as=7.0 pd=52 ps=52
xp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6 ad=7.0 as=7.0 pd=52 ps=52

* beta multiplier
* finger 4 um x 4 um at 5 uA, K = 4 on the resistor side, 32 um^2 for the diode
xn1 ng1 ng1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xn2 pg ng1 ns vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8 ad=5.8 as=5.8 pd=40 ps=40
* res_high_po, so gm follows the feedback resistors of the signal path
* 31 um long for 5 uA a finger
xrs ns vss vss sky130_fd_pr__res_high_po w=1 l=31

* start-up
* 0.42 um x 8 um pull-up, under 1 uA so that ng1 overpowers it once it rises
xpk kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnk kick ng1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
xns pg kick ng1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* block currents
* 5 uA a finger, 55 uA to the core, 15 uA to the TIA and 10 uA to each other block
xo_core ib_core ng1 vss vss sky130_fd_pr__nfet_01v8 w=44 l=4 nf=11 ad=8.0 as=8.0 pd=56 ps=56
xo_tia ib_tia ng1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=3 ad=2.3 as=2.3 pd=17 ps=17
xo_vga ib_vga ng1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xo_env ib_env ng1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xo_cmp ib_cmp ng1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.74 as=1.74 pd=12.6 ps=12.6

* common-mode reference, 0.37 vdd
xrtop vdd vcm vss sky130_fd_pr__res_high_po w=0.5 l=170
xrbot vcm vss vss sky130_fd_pr__res_high_po w=0.5 l=100
.ends bias
