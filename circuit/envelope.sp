* Envelope detector with threshold

.subckt envelope inp inn env thr ib vdd vss

* bias mirror
* 16/1 to keep ib above 0.35 V at ss_cold
XMB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 40 uA preamplifier tail, four times ib
XMT tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* envelope preamplifier
* 40/0.5 for gm near 0.2 mS at 20 uA, a gain of 4 with 20 kohm
XP1 outn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XP2 outp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 20 kohm for a gain of 4 at tt and 0.8 V of differential swing
XRL1 outn vss vss sky130_fd_pr__res_high_po w=1 l=60
XRL2 outp vss vss sky130_fd_pr__res_high_po w=1 l=60

* Couple the follower gates through capacitors and bias them from the replica.
* The preamplifier offset and output level then never reach the detector.
* 3.2 pF with 540 kohm, high-pass near 90 kHz
XCA1 outp gp sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCA2 outn gn sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRB1 gp bias vss sky130_fd_pr__res_high_po w=0.35 l=545
XRB2 gn bias vss sky130_fd_pr__res_high_po w=0.35 l=545

* full-wave detector
* The follower pair takes more current as its common source falls, and that
* current is read at the joined drains, so env rises with the signal.
* 150/1 in weak inversion at 5 uA, 150 um^2 for matching
XD1 ddet gp sdet sdet sky130_fd_pr__pfet_01v8_lvt w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XD2 ddet gn sdet sdet sky130_fd_pr__pfet_01v8_lvt w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
* 47 kohm tail and 93 kohm drain load for a drain gain of 2 at 10 uA
XRT vdd sdet vss sky130_fd_pr__res_high_po w=1 l=143
XRL ddet vss vss sky130_fd_pr__res_high_po w=1 l=286

* envelope low-pass
* 1 pF on 93 kohm, first pole at 1.7 MHz
XC1 ddet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 61 kohm into 0.34 pF plus the comparator input
* The comparator's input adds little Miller capacitance, so the second pole rests
* on this capacitor; 0.34 pF keeps the 4 MHz ripple near a third of the step, peak to peak.
XR2 ddet env vss sky130_fd_pr__res_high_po w=1 l=187
XC2 env vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* no-signal replica
* Diode-connected, so its drain level is the follower gate bias.
XE1 bias bias srep srep sky130_fd_pr__pfet_01v8_lvt w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XE2 bias bias srep srep sky130_fd_pr__pfet_01v8_lvt w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XRTR vdd srep vss sky130_fd_pr__res_high_po w=1 l=143
XRLR bias offset vss sky130_fd_pr__res_high_po w=1 l=286
* 1.8 kohm for a decision offset of 16 mV at tt, about I R in every corner
XROFF offset vss vss sky130_fd_pr__res_high_po w=1 l=4.5
XC1R bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XR2R bias rep vss sky130_fd_pr__res_high_po w=1 l=187
XC2R rep vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* threshold low-pass
* 1.63 and 3.26 Mohm, so thr sits 2/3 of the way from rep to env
XRA env thr vss sky130_fd_pr__res_high_po w=0.35 l=1640
XRB thr rep vss sky130_fd_pr__res_high_po w=0.35 l=3280
* 0.88 pF on 1.09 Mohm, about 1.2 us with the comparator input
* A burst from rest needs thr well up within its first bit, so that the
* envelope of the first zero crosses it early on its fall. A shorter time
* constant lets thr swing with the pattern, and a one after two ones then
* meets a threshold that costs sensitivity.
XCT thr vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21

.ends envelope
