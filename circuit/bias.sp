* Constant-gm bias and common-mode reference

.subckt bias ib_core ib_tia ib_vga ib_env ib_cmp vcm vdd vss

* pfet mirror
* lvt 24 um x 1 um: Vsg low enough for the nfet pair at 1.62 V, -40 C
xp1 ng1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=6 ad=3.5 as=3.5 pd=28 ps=28
xp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=6 ad=3.5 as=3.5 pd=28 ps=28

* beta multiplier
* finger 2 um x 2 um at 5 uA, K = 4 on the resistor side
xn1 ng1 ng1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.87 as=0.87 pd=6.9 ps=6.9
xn2 pg ng1 ns vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.9 as=2.9 pd=22 ps=22
* res_high_po, so gm follows the feedback resistors of the signal path
xrs ns vss vss sky130_fd_pr__res_high_po w=1 l=35

* start-up
* 0.42 um x 8 um pull-up: under 1 uA, overpowered once ng1 rises
xpk kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnk kick ng1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
xns pg kick ng1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* block currents
* 5 uA a finger, 40 uA to the core
xo_core ib_core ng1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.9 as=2.9 pd=22 ps=22
xo_tia ib_tia ng1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=9.2 ps=9.2
xo_vga ib_vga ng1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.87 as=0.87 pd=6.9 ps=6.9
xo_env ib_env ng1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.87 as=0.87 pd=6.9 ps=6.9
xo_cmp ib_cmp ng1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.87 as=0.87 pd=6.9 ps=6.9

* common-mode reference, 0.37 vdd
xrtop vdd vcm vss sky130_fd_pr__res_high_po w=0.5 l=170
xrbot vcm vss vss sky130_fd_pr__res_high_po w=0.5 l=100
.ends bias
