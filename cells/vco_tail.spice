* VCO tail current source
.subckt vco_tail tail en vdd vss

* Enable inverter
XMinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum logic size
XMinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum logic size

* Constant-gm reference
XMref bias bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ one tail unit, 1:40 mirror
XMwide mirror bias source vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=3.625 pd=23.16 ps=28.95   $ four times XMref
XRset source vss vss sky130_fd_pr__res_high_po_1p41 l=7.0   $ 1.9 kohm sets 88 uA at tt
XMmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=10.44 pd=68.6 ps=77.2   $ wide, so XMwide stays saturated at ss_cold
XMcopy bias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=10.44 pd=68.6 ps=77.2   $ matched to XMmirror

* Start-up
* kick sits low while the reference carries no current, so XMkick feeds bias until the
* mirror conducts and XMsense lifts kick past the weak pull-down.
XMkick bias kick vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ about 200 uA into bias, so the reference starts within 30 ns
XMsense kick mirror vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=10.44 pd=68.6 ps=77.2   $ full copy lifts kick once the reference runs
XMkick_down kick en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ a few uA, well under XMsense at every corner
XCkick kick vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8   $ holds kick low while the supply ramps
XMkick_off kick en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ holds XMkick off when en = 0

* Power-down
XMoff bias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ pulls the mirror off when en = 0
XMoff_p mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ holds the pfet mirror off when en = 0

* Bias filter with start-up bypass
* XMbypass shorts the filter resistor for about 85 ns after en rises, so on a supply ramp
* with en high the tail gate charges at the reference's own speed and start-up stays under
* 100 ns. A restart by en with the supply up is slower (frolock datasheet, Ports, en).
XRfilter bias gate vss sky130_fd_pr__res_high_po_0p35 l=400   $ 370 kohm, corner near 250 kHz with the 1.7 pF tail gate
XMbypass bias starting gate vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ low threshold, so it conducts with its source near 1 V at ss_hot
XRdelay en late vss sky130_fd_pr__res_high_po_0p35 l=300   $ 280 kohm sets the bypass time
XCdelay late vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ 0.3 pF with XRdelay, bypass closed for about 85 ns
XMstart_p1 start_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ nor2 of en_b and late
XMstart_p2 starting late start_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ nor2 of en_b and late
XMstart_n1 starting en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ nor2 of en_b and late
XMstart_n2 starting late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ nor2 of en_b and late

* Tail device and tail capacitor
XMtail tail gate vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2   $ 40 times XMref gives 3.5 mA
XCtail tail vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF shunts tail noise near 2f0
.ends vco_tail
