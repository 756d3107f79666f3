* Current-reuse LNTA

.subckt lnta rf out pbias vdd vss

* series match capacitor
* 10 pF: 6.5 ohm at 2.44 GHz, the coil sets the resonance
* Top plate on the gate, so that the met3 bottom plate loads rf, ahead of the match, and not the gate.
xc1 gate rf sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* nfet transconductor
* 112 um in 28 fingers: 1.2 mA at gm/Id near 12
xmn out gate vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.2 as=16.2 pd=120 ps=120

* pfet transconductor, same current
* 224 um in 56 fingers: Vsg near 0.8 V at 1.2 mA
xmp out pgate vdd vdd sky130_fd_pr__pfet_01v8 w=224 l=0.15 nf=56 ad=32.5 as=32.5 pd=240 ps=240

* pfet gate coupling and bias
* 2 pF: 33 ohm against about 0.35 pF of pfet gate
xcp gate pgate sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* 20 kohm: far above the 250 ohm input, small noise at the gate
xrbp pbias pgate vss sky130_fd_pr__res_high_po w=0.35 l=21

* gate padding
* 0.14 pF: brings the gate to the 0.5 pF that a Q = 2 match of 270 ohm needs
xcsh gate pad sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
* 110 ohm: loses the input from 4 to 10 GHz, where mu would fall under 1
* l = 0.51: at 0.5 Magic's body of the drawn resistor falls under its poly.1a width
xrsh pad vss vss sky130_fd_pr__res_high_po w=5 l=0.51

* shunt feedback
* 1.65 kohm: near 270 ohm at the input with the running mixer as load, and the nfet gate bias.
* A larger value matches better but takes mu under 1 at ss_hot.
xrf out gate vss sky130_fd_pr__res_high_po w=2 l=9
.ends lnta
