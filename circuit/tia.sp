* Transimpedance amplifier

.subckt tia_feedback inp inn outp outn vss
* 10 kohm transimpedance a side
xfeedbackp outp inn vss sky130_fd_pr__res_high_po w=1 l=29.6
xfeedbackn outn inp vss sky130_fd_pr__res_high_po w=1 l=29.6
* 2.6 pF, pole at 6 MHz, so the loss at 2 MHz stays near 0.7 dB when res and cap are high and hot
xfilterp outp inn sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xfiltern outn inp sky130_fd_pr__cap_mim_m3_1 w=36 l=36
* RF shunt across the inputs, 10 pF
xshunt inp inn sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* input common-mode load, 0.87 kohm and 10 pF a side
* With the LO stopped no switch loads the inputs, and the input pair's tail returns the output
* common mode through R_F with the wrong sign near the 12 MHz crossover. The resistors keep these
* branches off the RF current.
xcmloadp inp cmloadp vss sky130_fd_pr__res_high_po w=1 l=1.5
xcmloadn inn cmloadn vss sky130_fd_pr__res_high_po w=1 l=1.5
xcmcapp cmloadp vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xcmcapn cmloadn vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
.ends tia_feedback

.subckt tia inp inn outp outn vcm ib vdd vss
xamplifier inp inn outp outn vcm ib vdd vss tia_opamp
xfeedback inp inn outp outn vss tia_feedback
.ends tia
