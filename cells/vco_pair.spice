* VCO cross-coupled pair
.subckt vco_pair p n tail
* Body on the tail node, so the pair sits in its own deep n-well p-well
XM1 p n tail tail sky130_fd_pr__nfet_01v8 w=176 l=0.15 nf=44 ad=25.52 as=26.68 pd=188.8 ps=197.4   $ W gives a start-up loop gain of 1.55 at ss_hot, code 15, window bottom
XM2 n p tail tail sky130_fd_pr__nfet_01v8 w=176 l=0.15 nf=44 ad=25.52 as=26.68 pd=188.8 ps=197.4   $ matched to XM1
.ends vco_pair
