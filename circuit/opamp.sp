* Fully differential op-amp

.subckt opamp_stages inp inn outp outn sensep sensen vcm ib vdd vss

* bias mirror, 5 uA a finger
xbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 80 uA tail in 16 fingers
xtail tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58

* input pair, body at tail
* 48 um in weak inversion, to keep the tail in saturation at 1.62 V and -40 C
xinp firstn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
xinn firstp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58

* start-up clamps
* If the outputs and inputs start near vdd, the pair is cut off. These regular-threshold devices then steer the tail current into the first-stage outputs so the second stage pulls the outputs down. In normal operation they sit 0.3 V below threshold and carry about 1 pA.
xstartp firstn vcm tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xstartn firstp vcm tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first-stage loads, 4x the common-mode diode
* A high output common mode cuts these loads off, so they never hold the second stage off.
xloadn firstn control vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadp firstp control vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage, 100 uA a side
* 16 um, 1.2 mS to put the output pole above 150 MHz
xdrivep outp firstn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriven outn firstp vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsourcep outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsourcen outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=20 ad=23.2 as=23.2 pd=160.58 ps=160.58

* Miller compensation
* 0.8 pF, 70 MHz with the 0.46 mS input pair
xzerop outp millerp vss sky130_fd_pr__res_high_po w=1 l=4
xzeron outn millern vss sky130_fd_pr__res_high_po w=1 l=4
xmillerp millerp firstn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmillern millern firstp sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* common-mode sense
* 100 kohm a side loads the VGA output lightly, and 0.2 pF bypasses the sense pole
xsensep sensep common vss sky130_fd_pr__res_high_po w=0.5 l=150
xsensen sensen common vss sky130_fd_pr__res_high_po w=0.5 l=150
xbypassp sensep common sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbypassn sensen common sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* common-mode amplifier, 10 uA a side
xcmtail cmtail ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 5 kohm degeneration keeps the common-mode loop slower than the differential one
xdegensense cmtail sensesource vss sky130_fd_pr__res_high_po w=1 l=14.7
xdegenref cmtail refsource vss sky130_fd_pr__res_high_po w=1 l=14.7
xcmsense control common sensesource sensesource sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcmref spare vcm refsource refsource sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcmdiode control control vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmdummy spare spare vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends opamp_stages

.subckt opamp inp inn outp outn vcm ib vdd vss
xstages inp inn outp outn outp outn vcm ib vdd vss opamp_stages
.ends opamp
