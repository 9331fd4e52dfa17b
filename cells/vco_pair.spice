* VCO cross-coupled pair
.subckt vco_pair p n tail
* Body on the tail node, so the pair sits in its own deep n-well p-well
XM1 p n tail tail sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9   $ W sets gm = 22 mS at tt, near the gm/Id knee for 1.75 mA
XM2 n p tail tail sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9   $ matched to XM1
.ends vco_pair
