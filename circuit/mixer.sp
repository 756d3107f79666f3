* Single-balanced passive mixer

.subckt mixer rf if_p if_n lo_p lo_n vlo vss

* RF coupling
* 4 pF, 16 ohm at 2.44 GHz in series with the switches
xcc rf com sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* switch pair
* 40 um with the 0.6 vdd gate bias, for a low switch resistance at ss_cold
xsp if_p gp com vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=42 ps=42
xsn if_n gn com vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=42 ps=42

* LO coupling and gate bias
* 1 pF, so 90% of the LO reaches 0.1 pF of gate
* Top plates on the gates, so the 10 fF bottom plates load the LO driver, not the swing.
xclp gp lo_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcln gn lo_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 20 kohm, corner at 16 MHz, far below the LO
xrgp vlo gp vss sky130_fd_pr__res_high_po w=0.35 l=21
xrgn vlo gn vss sky130_fd_pr__res_high_po w=0.35 l=21
.ends mixer
