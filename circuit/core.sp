* Front-end core

* LNTA replica, 1/5
* Four nfet and eight pfet fingers of the LNTA's own 4 um, drawn inside its arrays, so the
* replica runs at the LNTA's current density and its drain sits at the LNTA's output voltage.
.subckt lnta_replica rep pbias vdd vss
xpr rep pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=4.64 pd=34.4 ps=34.4
xnr rep rep vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.2 ps=17.2
.ends lnta_replica

.subckt lnta_servo ib rep pbias vdd vss

* reference mirror, 1 to 4, about 48 uA in and 190 uA out at tt
* lvt at W/L of 8, leaving the bias block's sink about 0.64 V at ss_cold
xpa ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=2.32 pd=17.2 ps=17.2
xpb nref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=16 ad=9.28 as=9.28 pd=68.8 ps=68.8

* reference, four LNTA nfet fingers at the LNTA's current density
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.2 ps=17.2

* servo tail, about 11 uA at tt
* Half the W/L of xpa at twice its L gives a quarter of its current at 32 um2.
xpc tref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
xntd tref tref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=2.32 pd=17.2 ps=17.2
xnt tail tref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=2.32 pd=17.2 ps=17.2

* servo pair and mirror load, 30 um2 each
* The pair is lvt because its inputs sit at the LNTA's Vgs, about 0.75 V, and the tail needs 0.1 V.
* The load is lvt because a plain pfet's Vsg near 1.2 V at ss_cold leaves the pair no drain headroom.
xn1 fold rep tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2.5 nf=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xn2 pbias nref tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2.5 nf=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xp1 fold fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
xp2 pbias fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6

* 2 pF for the loop's dominant pole and a quiet pfet gate bias
xcb pbias vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends lnta_servo

* LNTA pfet gate bias
* The servo holds the replica's drain at the reference's, so the replica draws about
* 190 uA at tt and the LNTA five times that. The loop is closed at rep.
.subckt lnta_bias ib pbias vdd vss
xservo ib rep pbias vdd vss lnta_servo
xreplica rep pbias vdd vss lnta_replica
.ends lnta_bias

.subckt core rf if_p if_n lo_p lo_n ib vdd vss

xlbias ib pbias vdd vss lnta_bias
xlnta rf out pbias vdd vss lnta

* LO gate bias at 0.6 vdd
* 80 and 120 kohm, 9 uA with 1.1 V of gate drive at 1.62 V
xrlo1 vdd vlo vss sky130_fd_pr__res_high_po w=0.5 l=120
xrlo2 vlo vss vss sky130_fd_pr__res_high_po w=0.5 l=180
xmix out if_p if_n lo_p lo_n vlo vss mixer
.ends core
