* Envelope comparator

.subckt comparator inp inn out ib vdd vss

* bias mirror
* 32/1 for low overdrive and tail headroom at ss_cold
XMB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 20 uA tail, twice ib
XMT tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* preamplifier
* 150/2 in weak inversion, 300 um^2 for a pair sigma near 0.9 mV
XI1 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.58 ps=300.58
XI2 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.58 ps=300.58
* 8/4 for low gm against the pair, Vgs near 0.73 V
XL1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2 first mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gain stage
* 4/1 at 20 uA, the mirror's W/L for no systematic offset
* Its gate is the load on first, so first climbs back from ground within 0.1 us after a one.
XG1 second first vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG2 second ib vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* output inverters
XN1 third second vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 third second vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 out third vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 out third vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends comparator
