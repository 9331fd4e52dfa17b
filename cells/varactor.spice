* Inversion-mode varactor
.subckt varactor p n vctrl vdd vss

* Direct section
XMp p vctrl p vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=6.525 pd=46.9 ps=52.7   $ W*L gives half the 130 fF swing over the window
XMn n vctrl n vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=6.525 pd=46.9 ps=52.7   $ matched to XMp

* Shifted section
* Its channel side sits at 0.85 VDD instead of the tank's VDD, so its C-V edge lies about
* 0.4 V lower in vctrl and the two edges together keep KVCO within a factor of four.
XCp p shift_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF, five times the section's largest capacitance
XCn n shift_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ matched to XCp
XMshift_p shift_p vctrl shift_p vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=6.525 pd=46.9 ps=52.7   $ same as XMp
XMshift_n shift_n vctrl shift_n vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=6.525 pd=46.9 ps=52.7   $ matched to XMshift_p
XRshift_p shift_p shift_bias vss sky130_fd_pr__res_high_po_0p35 l=21   $ 20 kohm, under 1 % of the tank's loss, settles the section in about 20 ns
XRshift_n shift_n shift_bias vss sky130_fd_pr__res_high_po_0p35 l=21   $ matched to XRshift_p

* Bias of the shifted section
XRbias_top vdd shift_bias vss sky130_fd_pr__res_high_po_0p35 l=27   $ with XRbias_bottom sets 0.85 VDD at 10 uA
XRbias_bottom shift_bias vss vss sky130_fd_pr__res_high_po_0p35 l=153   $ lower leg of the divider
XCbias shift_bias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ holds the bias against the tank's feedthrough
.ends varactor
