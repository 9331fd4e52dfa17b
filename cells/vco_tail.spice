* VCO tail current source
.subckt vco_tail tail en vdd vss

* Enable inverter
XMinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum logic size
XMinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum logic size

* Reference branch
XMen ref_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ drop below 30 mV at the reference current
XRref ref_top bias vss sky130_fd_pr__res_high_po_0p35 l=8   $ sets 88 uA reference at tt
XMref bias bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ one unit of the 1:40 mirror

* Bias node
* The bias carries no filter capacitor, because the reference charges the 1.7 pF tail gate
* alone in about 25 ns and any added capacitance eats into the 100 ns start-up allowance
XMoff bias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ pulls the mirror off when en = 0

* Tail device and tail capacitor
XMtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2   $ 40 units give 3.5 mA with 0.35 V overdrive
XCtail tail vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF shunts tail noise near 2f0
.ends vco_tail
