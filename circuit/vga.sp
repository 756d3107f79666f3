* Variable-gain amplifier

.subckt vga_network inp inn sump sumn outp outn gain1 gain0 vdd vss

* input coupling
* 50 pF, 170 kHz corner with the 19 kohm input leg at maximum gain
xcouplep inp coupledp sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xcouplen inn coupledn sky130_fd_pr__cap_mim_m3_1 w=158 l=158

* tap strings, 220 kohm a side
* The gain is the string resistance from the selected tap to the output over that from the input to the tap. Steps are 20, 14, 8 and 2 dB.
xinputp coupledp tap11p vss sky130_fd_pr__res_high_po w=0.5 l=28.2
xstep10p tap11p tap10p vss sky130_fd_pr__res_high_po w=0.5 l=24.35
xstep01p tap10p tap01p vss sky130_fd_pr__res_high_po w=0.5 l=39.4
xstep00p tap01p tap00p vss sky130_fd_pr__res_high_po w=0.5 l=52.1
xfeedbackp tap00p outp vss sky130_fd_pr__res_high_po w=0.5 l=186.7
xinputn coupledn tap11n vss sky130_fd_pr__res_high_po w=0.5 l=28.2
xstep10n tap11n tap10n vss sky130_fd_pr__res_high_po w=0.5 l=24.35
xstep01n tap10n tap01n vss sky130_fd_pr__res_high_po w=0.5 l=39.4
xstep00n tap01n tap00n vss sky130_fd_pr__res_high_po w=0.5 l=52.1
xfeedbackn tap00n outn vss sky130_fd_pr__res_high_po w=0.5 l=186.7

* second IF pole with the op-amp bandwidth, band edge near 5 MHz at maximum gain
xfilterp outp sumn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xfiltern outn sump sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* tap switches
* The switches sit at the summing node and carry no DC current, so their resistance does not set the gain.
xswitch11p tap11p select11 sumn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch10p tap10p select10 sumn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch01p tap01p select01 sumn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch00p tap00p select00 sumn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch11n tap11n select11 sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch10n tap10n select10 sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch01n tap01n select01 sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch00n tap00n select00 sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gain decoder
xinvert1n low1 gain1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvert1p low1 gain1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert0n low0 gain0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvert0p low0 gain0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecode11 low1 low0 select11 vdd vss vga_nor
xdecode10 low1 gain0 select10 vdd vss vga_nor
xdecode01 gain1 low0 select01 vdd vss vga_nor
xdecode00 gain1 gain0 select00 vdd vss vga_nor

.ends vga_network

.subckt vga_nor a b y vdd vss
xpulla y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpullb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xseriesa middle a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xseriesb y b middle vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vga_nor

.subckt vga inp inn outp outn gain1 gain0 vcm ib vdd vss
xamplifier sump sumn outp outn vcm ib vdd vss opamp
xnetwork inp inn sump sumn outp outn gain1 gain0 vdd vss vga_network
.ends vga
