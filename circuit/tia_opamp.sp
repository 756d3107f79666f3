* TIA op-amp

.subckt tia_opamp_stages inp inn outp outn sensep sensen vcm ib vdd vss

* bias mirror, 5 uA a finger
* Every mirror is 2 um long, so the tail's output conductance stays far below the
* common-mode feedback, which would otherwise lose to the input common-mode path.
xbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58

* Filter the mirror gate to keep the bias block's noise out of the common mode.
* 106 kohm and about 15 pF with the mirror gates, corner near 0.1 MHz
xbiasfilter ib biasgate vss sky130_fd_pr__res_high_po w=0.35 l=105
xbiasbypass biasgate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* 300 uA tail in 60 fingers
xtail tail biasgate vdd vdd sky130_fd_pr__pfet_01v8 w=960 l=2 nf=60 ad=278.4 as=278.4 pd=1920.58 ps=1920.58

* input pair
* 800 um x 1 um at gm/Id near 15 and 150 uA, for 4.5 nV/sqrt(Hz) at the op-amp input and a
* first-stage gain near 50
xinp firstn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=800 l=1 nf=160 ad=232 as=232 pd=1600.58 ps=1600.58
xinn firstp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=800 l=1 nf=160 ad=232 as=232 pd=1600.58 ps=1600.58

* start-up clamps
* With the inputs near vdd the pair is off and the tail rises. These low-threshold
* devices then carry the tail current into the first-stage outputs, so the second
* stage pulls the outputs down. In normal operation they take a few percent of the tail.
xstartp firstn reference tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xstartn firstp reference tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* first-stage loads, degenerated
* 1.15 kohm a side drops 0.18 V, so the loads add about a third to the pair's noise
* and no flicker. A quarter of each load follows the common-mode control directly and
* the rest through a 0.1 MHz low-pass, which keeps the full control range at DC and
* a quarter of the loop gain at the common-mode crossover.
xfastn firstn control fastdegenn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfastp firstp control fastdegenp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xslown firstn slowcontrol slowdegenn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xslowp firstp slowcontrol slowdegenp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xfastdegenn fastdegenn vss vss sky130_fd_pr__res_high_po w=2 l=27
xfastdegenp fastdegenp vss vss sky130_fd_pr__res_high_po w=2 l=27
xslowdegenn slowdegenn vss vss sky130_fd_pr__res_high_po w=6 l=27
xslowdegenp slowdegenp vss vss sky130_fd_pr__res_high_po w=6 l=27
xslowfilter control slowcontrol vss sky130_fd_pr__res_high_po w=0.35 l=700
xslowcap slowcontrol vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* second stage, 150 uA a side
* The sources hang on the unfiltered mirror node. On the filtered one their
* gate-drain capacitance closes a loop from the outputs through the tail.
xdrivep outp firstn vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdriven outn firstp vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
xsourcep outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=2 nf=30 ad=139.2 as=139.2 pd=960.58 ps=960.58
xsourcen outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=2 nf=30 ad=139.2 as=139.2 pd=960.58 ps=960.58

* Miller compensation
* 0.65 pF for a gain near 160 at 2 MHz and a TIA input near 120 ohm
xzerop outp millerp vss sky130_fd_pr__res_high_po w=1 l=4
xzeron outn millern vss sky130_fd_pr__res_high_po w=1 l=4
xmillerp millerp firstn sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xmillern millern firstp sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* common-mode reference filter
* The VGA's common-mode amplifier and the divider's own noise reach vcm, and the
* output common mode follows it. 420 kohm and 1 pF filter it from 0.4 MHz.
xreferencefilter vcm reference vss sky130_fd_pr__res_high_po w=0.35 l=420
xreferencecap reference vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* common-mode sense
xsensep sensep common vss sky130_fd_pr__res_high_po w=0.5 l=150
xsensen sensen common vss sky130_fd_pr__res_high_po w=0.5 l=150
xbypassp sensep common sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbypassn sensen common sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* common-mode amplifier, 10 uA a side
* 30 kohm degeneration sets the common-mode crossover near 10 MHz
xcmtail cmtail biasgate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xdegensense cmtail sensesource vss sky130_fd_pr__res_high_po w=1 l=88
xdegenref cmtail refsource vss sky130_fd_pr__res_high_po w=1 l=88
xcmsense spare common sensesource sensesource sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcmref fold reference refsource refsource sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcmdummy spare spare vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Fold the reference current down and take it out of the load bias.
* The load gates sit near 0.9 V, above what the amplifier's drains can reach at 1.62 V.
* The mirror gives 3x, so at full reference current the load bias is cut off and
* a high output common mode turns every load off.
xfolddiode fold fold folddegen vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfolddegen folddegen vss vss sky130_fd_pr__res_high_po w=1 l=44
xfoldmirror control fold mirrordegen vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmirrordegen mirrordegen vss vss sky130_fd_pr__res_high_po w=1 l=14.7

* load bias, 47 uA less three times the reference current
* replica of one load finger at 20 uA
xloadsource control biasgate vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=2 nf=10 ad=43.5 as=43.5 pd=300.58 ps=300.58
xreplica control control replicasource vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdegenreplica replicasource vss vss sky130_fd_pr__res_high_po w=1 l=27

.ends tia_opamp_stages

.subckt tia_opamp inp inn outp outn vcm ib vdd vss
xstages inp inn outp outn outp outn vcm ib vdd vss tia_opamp_stages
.ends tia_opamp
