* Current-reuse LNTA

.subckt lnta rf out pbias vdd vss

* series match capacitor
* 10 pF, 6.5 ohm at 2.44 GHz, so the coil sets the resonance
* Top plate on the gate, so the 73 fF met3 bottom plate faces rf, where the top cell budgets it.
xc1 gate rf sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* nfet transconductor
* 80 um in 20 fingers near 1 mA, with a gate-drain overlap small enough for mu above 1.05
* with the LO quiet at ss and 85 C
xmn out gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=11.6 pd=86 ps=86

* pfet transconductor, same current
* 160 um in 40 fingers, twice the nfet's, as in the replica
xmp out pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=40 ad=23.2 as=23.2 pd=172 ps=172

* pfet gate coupling and bias
* 2 pF, 33 ohm against about 0.3 pF of pfet gate, with its 18 fF bottom plate on pgate
xcp gate pgate sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* 20 kohm, far above the input resistance, for little noise at the gate
xrbp pbias pgate vss sky130_fd_pr__res_high_po w=0.35 l=21

* gate padding
* 55 fF to bring the gate to the capacitance that a Q of 2 match of its input resistance needs
xcg gate vss sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25
* 0.13 pF and 116 ohm for loss from 4 to 10 GHz, where the input is otherwise almost lossless
xcsh gate pad sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
* Length 0.51, because Magic draws a 0.5 body that breaks poly.1a.
xrsh pad vss vss sky130_fd_pr__res_high_po w=5 l=0.51

* output loss
* 18 fF and 1.35 kohm, corner near 6.5 GHz
* With the LO quiet the switches are off at ss, and the output is then almost lossless up to 10 GHz.
xco out opad sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xro opad vss vss sky130_fd_pr__res_high_po w=1 l=3

* shunt feedback
* 1.65 kohm for the input resistance of a Q of 2 match with the running mixer as load
* A larger value matches better but takes mu under 1 at ss_hot.
xrf out gate vss sky130_fd_pr__res_high_po w=2 l=9
.ends lnta
