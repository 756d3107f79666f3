* Transimpedance amplifier

.subckt tia_feedback inp inn outp outn vss
* 10 kohm transimpedance a side
xfeedbackp outp inn vss sky130_fd_pr__res_high_po w=1 l=29.6
xfeedbackn outn inp vss sky130_fd_pr__res_high_po w=1 l=29.6
* 2.6 pF, pole at 6 MHz, so the loss at 2 MHz stays near 0.7 dB when res and cap are high and hot
xfilterp outp inn sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xfiltern outn inp sky130_fd_pr__cap_mim_m3_1 w=36 l=36
* output clamps, body at source
* A burst above about -35 dBm would drive the op-amp outputs to the rails and take the inputs
* off virtual ground. These diodes hold each output within one lvt threshold of the opposite
* input, so the swing into the VGA coupling stays bounded and the loop recovers sooner.
* 64/0.35 for about 150 uA, the op-amp's output current, near 0.15 V of overdrive
xclampupp inn inn outp outp sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xclampdownp outp outp inn inn sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xclampupn inp inp outn outn sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xclampdownn outn outn inp inp sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* RF shunt across the inputs, 10 pF
xshunt inp inn sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends tia_feedback

.subckt tia inp inn outp outn vcm ib vdd vss
xamplifier inp inn outp outn vcm ib vdd vss tia_opamp
xfeedback inp inn outp outn vss tia_feedback
.ends tia
