* vctrl preset DAC
.subckt preset_dac tap p7 p6 p5 p4 p3 p2 p1 p0 en vdd vss

* enable inverter
XMenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one switch gate
XMenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet for a centred threshold

* bit gating, leg k is at VDD only when pk and en are high
XMna7p nb7 p7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum nand2, static input
XMna7q nb7 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum nand2
XMna7n nb7 p7 na7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ doubled for the two-high stack
XMna7m na7 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ doubled for the two-high stack
XMna6p nb6 p6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 7
XMna6q nb6 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 7
XMna6n nb6 p6 na6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 7
XMna6m na6 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 7
XMna5p nb5 p5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 7
XMna5q nb5 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 7
XMna5n nb5 p5 na5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 7
XMna5m na5 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 7
XMna4p nb4 p4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 7
XMna4q nb4 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 7
XMna4n nb4 p4 na4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 7
XMna4m na4 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 7
XMna3p nb3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 7
XMna3q nb3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 7
XMna3n nb3 p3 na3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 7
XMna3m na3 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 7
XMna2p nb2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 7
XMna2q nb2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 7
XMna2n nb2 p2 na2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 7
XMna2m na2 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 7
XMna1p nb1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 7
XMna1q nb1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 7
XMna1n nb1 p1 na1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 7
XMna1m na1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 7
XMna0p nb0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 7
XMna0q nb0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 7
XMna0n nb0 p0 na0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 7
XMna0m na0 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 7

* leg drivers, one rail switch pair a bit
* Both devices are sized to 390 ohm at full gate drive, and that on-resistance is taken out of every 2R leg.
XMlg7p leg7 nb7 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ 390 ohm to VDD, equal to the nfet
XMlg7n leg7 nb7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 390 ohm to VSS at full gate drive
XMlg6p leg6 nb6 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ as bit 7
XMlg6n leg6 nb6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 7
XMlg5p leg5 nb5 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ as bit 7
XMlg5n leg5 nb5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 7
XMlg4p leg4 nb4 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ as bit 7
XMlg4n leg4 nb4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 7
XMlg3p leg3 nb3 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ as bit 7
XMlg3n leg3 nb3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 7
XMlg2p leg2 nb2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ as bit 7
XMlg2n leg2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 7
XMlg1p leg1 nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ as bit 7
XMlg1n leg1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 7
XMlg0p leg0 nb0 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ as bit 7
XMlg0n leg0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 7
XMterm legt vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, matches the leg drivers in the termination

* R-2R ladder, R = 20 k in 1.41 um poly for 8-bit matching
XRleg7 leg7 tap vss sky130_fd_pr__res_high_po_1p41 l=171.2 $ 2R less the driver resistance
XRleg6 leg6 n6 vss sky130_fd_pr__res_high_po_1p41 l=171.2 $ 2R less the driver resistance
XRleg5 leg5 n5 vss sky130_fd_pr__res_high_po_1p41 l=171.2 $ 2R less the driver resistance
XRleg4 leg4 n4 vss sky130_fd_pr__res_high_po_1p41 l=171.2 $ 2R less the driver resistance
XRleg3 leg3 n3 vss sky130_fd_pr__res_high_po_1p41 l=171.2 $ 2R less the driver resistance
XRleg2 leg2 n2 vss sky130_fd_pr__res_high_po_1p41 l=171.2 $ 2R less the driver resistance
XRleg1 leg1 n1 vss sky130_fd_pr__res_high_po_1p41 l=171.2 $ 2R less the driver resistance
XRleg0 leg0 n0 vss sky130_fd_pr__res_high_po_1p41 l=171.2 $ 2R less the driver resistance
XRterm legt n0 vss sky130_fd_pr__res_high_po_1p41 l=171.2 $ 2R termination
XRser6 n6 tap vss sky130_fd_pr__res_high_po_1p41 l=85.85 $ R
XRser5 n5 n6 vss sky130_fd_pr__res_high_po_1p41 l=85.85 $ R
XRser4 n4 n5 vss sky130_fd_pr__res_high_po_1p41 l=85.85 $ R
XRser3 n3 n4 vss sky130_fd_pr__res_high_po_1p41 l=85.85 $ R
XRser2 n2 n3 vss sky130_fd_pr__res_high_po_1p41 l=85.85 $ R
XRser1 n1 n2 vss sky130_fd_pr__res_high_po_1p41 l=85.85 $ R
XRser0 n0 n1 vss sky130_fd_pr__res_high_po_1p41 l=85.85 $ R

* window resistors
* The ladder gives Gl = 1/R at the tap. With G = Gl + Gup + Gdown, the window runs from
* VDD*Gup/G at code 0 to VDD*(Gup + 0.996*Gl)/G at code 255, and the tap resistance is 1/G.
* Change XRup and XRdown alone to move the window.
XMup up en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cuts the window current when en is low, 850 ohm on
XRup up tap vss sky130_fd_pr__res_high_po_1p41 l=251.6 $ 58.2 k with XMup puts code 0 at 0.15 VDD
XRdown tap vss vss sky130_fd_pr__res_high_po_1p41 l=93.0 $ 21.7 k puts code 255 at 0.59 VDD
.ends preset_dac
