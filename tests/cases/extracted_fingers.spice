* two-device pair in four fingers each, with a shorted dummy
.subckt pair p n tail
X0 n p tail tail sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15
X1 tail p n tail sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X2 p n tail tail sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X3 n p tail tail sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X4 tail p n tail sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X5 tail n p tail sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X6 p n tail tail sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X7 p n tail tail sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=2 l=0.15
X8 tail tail tail tail sky130_fd_pr__nfet_01v8 ad=1.0 pd=6.0 as=3.0 ps=10.0 w=4 l=0.15
X9 p mid sky130_fd_pr__cap_mim_m3_1 l=8.53 w=8.53
X10 mid tail tail sky130_fd_pr__res_high_po_0p35 l=100
Cw0 n p 2.8e-14
Cw1 p tail 5.5e-14
.ends pair
