* Q = 12 coil model

.subckt coil_q12 a b l=7.6n
* series loss at 2.44 GHz
rloss a mid {2*3.14159265*2.44e9*l/12}
lcoil mid b {l}
.ends coil_q12
