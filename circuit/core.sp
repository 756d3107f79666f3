* Front-end core

.subckt lnta_bias ib pbias vdd vss

* reference mirror
* lvt 8 um x 1 um at 40 uA: leaves the bias block's sink about 0.7 V at ss_cold
xpa ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.2 as=1.2 pd=10 ps=10
xpb nref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.2 as=1.2 pd=10 ps=10
* one finger of the LNTA nfet at its finger current, 40 uA
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6

* LNTA replica, 1/28
* The LNTA pfet has L = 0.15 um and its drain sits at the nfet's Vgs, not at its own
* Vsg, so a plain mirror let the current run from 0.3 to 2.4 mA over the corners.
* The replica copies the LNTA's drain voltage, and the loop below holds its current.
xpr rep pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=1.2 pd=10 ps=10
xnr rep rep vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6

* servo tail, 10 uA
xpc tref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xntd tref tref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnt tail tref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* replica servo
* nfet lvt pair: its output reaches within 0.2 V of vdd, where the pfet gate sits at ff_hot
xn1 fold rep tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
xn2 pbias nref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
xp1 fold fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
xp2 pbias fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
* 2 pF: dominant pole of the loop, and a quiet pfet gate bias
xcb pbias vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends lnta_bias

.subckt core rf if_p if_n lo_p lo_n ib vdd vss

xlbias ib pbias vdd vss lnta_bias
xlnta rf out pbias vdd vss lnta

* LO gate bias at 0.6 vdd
* 80 and 120 kohm: 9 uA, and 1.1 V of gate drive at 1.62 V
xrlo1 vdd vlo vss sky130_fd_pr__res_high_po w=0.5 l=120
xrlo2 vlo vss vss sky130_fd_pr__res_high_po w=0.5 l=180
xmix out if_p if_n lo_p lo_n vlo vss mixer
.ends core
