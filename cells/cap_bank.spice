* Switched capacitor bank
.subckt cap_bank p n b3 b2 b1 b0 vdd vss

* Fixed tank capacitance
* Split into pairs of opposite plate orientation to keep both tank nodes loaded alike
XCfix0 p n sky130_fd_pr__cap_mim_m3_1 w=15.01 l=15.01   $ 15.01 um keeps the corrected bottom under 2.28 GHz at ff_cold and band 5 on the 2.4 GHz state at ss_cold
XCfix1 n p sky130_fd_pr__cap_mim_m3_1 w=15.01 l=15.01   $ 15.01 um keeps the corrected bottom under 2.28 GHz at ff_cold and band 5 on the 2.4 GHz state at ss_cold

* Bit 3, 8 unit cells
XMinvp3 bias3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum logic size
XMinvn3 bias3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum logic size
XRp3 bias3 mp3 vss sky130_fd_pr__res_high_po_0p35 l=100   $ 93 kohm keeps the off-state loss below 1 % of the coil's
XRn3 bias3 mn3 vss sky130_fd_pr__res_high_po_0p35 l=100   $ matched to XRp3
XMdp3 mp3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 kohm holds the on-state node at 0 V against squegging
XMdn3 mn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matched to XMdp3
XCp3_0 p mp3 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ unit sets the 68 fF differential LSB
XM3_0 mp3 b3 mn3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ 24 ohm on keeps unit Q near 40
XCn3_0 n mn3 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ top plate on the tank as XCp, matched to XCp3_0
XCp3_1 p mp3 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ unit sets the 68 fF differential LSB
XM3_1 mp3 b3 mn3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ 24 ohm on keeps unit Q near 40
XCn3_1 n mn3 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ top plate on the tank as XCp, matched to XCp3_1
XCp3_2 p mp3 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ unit sets the 68 fF differential LSB
XM3_2 mp3 b3 mn3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ 24 ohm on keeps unit Q near 40
XCn3_2 n mn3 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ top plate on the tank as XCp, matched to XCp3_2
XCp3_3 p mp3 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ unit sets the 68 fF differential LSB
XM3_3 mp3 b3 mn3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ 24 ohm on keeps unit Q near 40
XCn3_3 n mn3 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ top plate on the tank as XCp, matched to XCp3_3
XCp3_4 p mp3 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ unit sets the 68 fF differential LSB
XM3_4 mp3 b3 mn3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ 24 ohm on keeps unit Q near 40
XCn3_4 n mn3 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ top plate on the tank as XCp, matched to XCp3_4
XCp3_5 p mp3 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ unit sets the 68 fF differential LSB
XM3_5 mp3 b3 mn3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ 24 ohm on keeps unit Q near 40
XCn3_5 n mn3 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ top plate on the tank as XCp, matched to XCp3_5
XCp3_6 p mp3 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ unit sets the 68 fF differential LSB
XM3_6 mp3 b3 mn3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ 24 ohm on keeps unit Q near 40
XCn3_6 n mn3 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ top plate on the tank as XCp, matched to XCp3_6
XCp3_7 p mp3 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ unit sets the 68 fF differential LSB
XM3_7 mp3 b3 mn3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ 24 ohm on keeps unit Q near 40
XCn3_7 n mn3 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ top plate on the tank as XCp, matched to XCp3_7

* Bit 2, 4 unit cells
XMinvp2 bias2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum logic size
XMinvn2 bias2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum logic size
XRp2 bias2 mp2 vss sky130_fd_pr__res_high_po_0p35 l=100   $ 93 kohm keeps the off-state loss below 1 % of the coil's
XRn2 bias2 mn2 vss sky130_fd_pr__res_high_po_0p35 l=100   $ matched to XRp2
XMdp2 mp2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 kohm holds the on-state node at 0 V against squegging
XMdn2 mn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matched to XMdp2
XCp2_0 p mp2 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ unit sets the 68 fF differential LSB
XM2_0 mp2 b2 mn2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ 24 ohm on keeps unit Q near 40
XCn2_0 n mn2 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ top plate on the tank as XCp, matched to XCp2_0
XCp2_1 p mp2 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ unit sets the 68 fF differential LSB
XM2_1 mp2 b2 mn2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ 24 ohm on keeps unit Q near 40
XCn2_1 n mn2 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ top plate on the tank as XCp, matched to XCp2_1
XCp2_2 p mp2 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ unit sets the 68 fF differential LSB
XM2_2 mp2 b2 mn2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ 24 ohm on keeps unit Q near 40
XCn2_2 n mn2 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ top plate on the tank as XCp, matched to XCp2_2
XCp2_3 p mp2 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ unit sets the 68 fF differential LSB
XM2_3 mp2 b2 mn2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ 24 ohm on keeps unit Q near 40
XCn2_3 n mn2 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ top plate on the tank as XCp, matched to XCp2_3

* Bit 1, 2 unit cells
XMinvp1 bias1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum logic size
XMinvn1 bias1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum logic size
XRp1 bias1 mp1 vss sky130_fd_pr__res_high_po_0p35 l=100   $ 93 kohm keeps the off-state loss below 1 % of the coil's
XRn1 bias1 mn1 vss sky130_fd_pr__res_high_po_0p35 l=100   $ matched to XRp1
XMdp1 mp1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 kohm holds the on-state node at 0 V against squegging
XMdn1 mn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matched to XMdp1
XCp1_0 p mp1 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ unit sets the 68 fF differential LSB
XM1_0 mp1 b1 mn1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ 24 ohm on keeps unit Q near 40
XCn1_0 n mn1 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ top plate on the tank as XCp, matched to XCp1_0
XCp1_1 p mp1 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ unit sets the 68 fF differential LSB
XM1_1 mp1 b1 mn1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ 24 ohm on keeps unit Q near 40
XCn1_1 n mn1 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ top plate on the tank as XCp, matched to XCp1_1

* Bit 0, 1 unit cell
XMinvp0 bias0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum logic size
XMinvn0 bias0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum logic size
XRp0 bias0 mp0 vss sky130_fd_pr__res_high_po_0p35 l=100   $ 93 kohm keeps the off-state loss below 1 % of the coil's
XRn0 bias0 mn0 vss sky130_fd_pr__res_high_po_0p35 l=100   $ matched to XRp0
XMdp0 mp0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 kohm holds the on-state node at 0 V against squegging
XMdn0 mn0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matched to XMdp0
XCp0_0 p mp0 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ unit sets the 68 fF differential LSB
XM0_0 mp0 b0 mn0 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ 24 ohm on keeps unit Q near 40
XCn0_0 n mn0 sky130_fd_pr__cap_mim_m3_1 w=8.53 l=8.53   $ top plate on the tank as XCp, matched to XCp0_0
.ends cap_bank
