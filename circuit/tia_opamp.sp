* TIA op-amp

.subckt tia_opamp_stages inp inn outp outn sensep sensen vcm ib vdd vss

* bias mirror, 5 uA a finger
xbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xbiasfilter ib biasgate vss sky130_fd_pr__res_high_po w=0.35 l=105
xbiasbypass biasgate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtail tail biasgate vdd vdd sky130_fd_pr__pfet_01v8 w=960 l=2 nf=60 ad=278.4 as=278.4 pd=1920.58 ps=1920.58

* input pair
xinp firstn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=800 l=1 nf=160 ad=232 as=232 pd=1600.58 ps=1600.58
xinn firstp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=800 l=1 nf=160 ad=232 as=232 pd=1600.58 ps=1600.58

* start-up clamps
xstartp firstn reference tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xstartn firstp reference tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* first-stage loads
xfastn firstn control fastdegenn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfastp firstp control fastdegenp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslown firstn slowcontrol slowdegenn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xslowp firstp slowcontrol slowdegenp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfastdegenn fastdegenn vss vss sky130_fd_pr__res_high_po w=1 l=27
xfastdegenp fastdegenp vss vss sky130_fd_pr__res_high_po w=1 l=27
xslowdegenn slowdegenn vss vss sky130_fd_pr__res_high_po w=1 l=5.4
xslowdegenp slowdegenp vss vss sky130_fd_pr__res_high_po w=1 l=5.4
xslowfilter control slowcontrol vss sky130_fd_pr__res_high_po w=0.35 l=1000
xslowcap slowcontrol vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* second stage
xdrivep outp firstn vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdriven outn firstp vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
xsourcep outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=2 nf=30 ad=139.2 as=139.2 pd=960.58 ps=960.58
xsourcen outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=2 nf=30 ad=139.2 as=139.2 pd=960.58 ps=960.58

* Miller compensation
xzerop outp millerp vss sky130_fd_pr__res_high_po w=1 l=4
xzeron outn millern vss sky130_fd_pr__res_high_po w=1 l=4
xmillerp millerp firstn sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xmillern millern firstp sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* common-mode reference filter
xreferencefilter vcm reference vss sky130_fd_pr__res_high_po w=0.35 l=420
xreferencecap reference vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* common-mode sense
xsensep sensep common vss sky130_fd_pr__res_high_po w=0.5 l=150
xsensen sensen common vss sky130_fd_pr__res_high_po w=0.5 l=150
xbypassp sensep common sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbypassn sensen common sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* common-mode amplifier, 10 uA a side
xcmtail cmtail biasgate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xdegensense cmtail sensesource vss sky130_fd_pr__res_high_po w=1 l=44
xdegenref cmtail refsource vss sky130_fd_pr__res_high_po w=1 l=44
xcmsense spare common sensesource sensesource sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcmref fold reference refsource refsource sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcmdummy spare spare vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfolddiode fold fold folddegen vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfolddegen folddegen vss vss sky130_fd_pr__res_high_po w=1 l=44
xfoldmirror control fold mirrordegen vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmirrordegen mirrordegen vss vss sky130_fd_pr__res_high_po w=1 l=14.7

* load bias, 20 uA less the folded reference current
xloadsource control biasgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=10 ad=46.4 as=46.4 pd=320.58 ps=320.58
xreplica control control replicasource vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdegenreplica replicasource vss vss sky130_fd_pr__res_high_po w=1 l=36

.ends tia_opamp_stages

.subckt tia_opamp inp inn outp outn vcm ib vdd vss
xstages inp inn outp outn outp outn vcm ib vdd vss tia_opamp_stages
.ends tia_opamp
