* loop transconductor
.subckt gm inp inn out g3 g2 g1 g0 en vdd vss

* enable inverter
XMenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two small gates
XMenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet for a centred threshold

* bias reference, 3.5 uA from a poly resistor
XMbsw bias_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch, negligible drop at 3.5 uA
XRbias bias_top bias vss sky130_fd_pr__res_high_po_0p35 l=310 $ 309 k sets 3.5 uA at tt
XMbias bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two tail units, so each unit carries 1.75 uA
XMboff bias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the tails off when en is low

* input pair
XMin1 d1 inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ low vt keeps the tails in saturation at ss_cold, 60 fF on the slave node
XMin2 d2 inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched to XMin1

* degeneration, one unit a gsel step
* Each branch is split around its switch and scaled as a whole, so the switch resistance scales with the branch and gm stays (gsel + 1) units.
XRd0a s1 r0 vss sky130_fd_pr__res_high_po_0p35 l=84.0 $ half of the 169 k unit, with the pair's 1/gm and body effect gives 1 uS a unit
XMd0 r0 vdd q0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on, matches the switched branches
XRd0b q0 s2 vss sky130_fd_pr__res_high_po_0p35 l=84.0 $ other half of the unit
XRd1a s1 r1 vss sky130_fd_pr__res_high_po_0p35 l=84.0 $ gsel bit 0, one unit
XMd1 r1 g0 q1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit switch
XRd1b q1 s2 vss sky130_fd_pr__res_high_po_0p35 l=84.0 $ other half
XRd2a s1 r2 vss sky130_fd_pr__res_high_po_0p35 l=41.5 $ gsel bit 1, two units
XMd2 r2 g1 q2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two unit switches
XRd2b q2 s2 vss sky130_fd_pr__res_high_po_0p35 l=41.5 $ other half
XRd3a s1 r3 vss sky130_fd_pr__res_high_po_0p35 l=20.3 $ gsel bit 2, four units
XMd3 r3 g2 q3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four unit switches
XRd3b q3 s2 vss sky130_fd_pr__res_high_po_0p35 l=20.3 $ other half
XRd4a s1 r4 vss sky130_fd_pr__res_high_po_0p35 l=9.6 $ gsel bit 3, eight units
XMd4 r4 g3 q4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight unit switches
XRd4b q4 s2 vss sky130_fd_pr__res_high_po_0p35 l=9.6 $ other half

* tails, 1.75 uA a unit on each side
* The current limit is twice a tail through the 1:8 output mirrors, so it scales with gm.
XMt1u t1u bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ base unit, long for matching and low flicker
XMt1a t1a bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gsel bit 0
XMt1b t1b bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gsel bit 1
XMt1c t1c bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gsel bit 2
XMt1d t1d bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gsel bit 3
XMs1u s1 vdd t1u vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches the switched tails
XMs1a s1 g0 t1a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch
XMs1b s1 g1 t1b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch, scaled with its tail
XMs1c s1 g2 t1c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch, scaled with its tail
XMs1d s1 g3 t1d vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ tail switch, scaled with its tail
XMt2u t2u bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as side 1
XMt2a t2a bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as side 1
XMt2b t2b bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as side 1
XMt2c t2c bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as side 1
XMt2d t2d bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as side 1
XMs2u s2 vdd t2u vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as side 1
XMs2a s2 g0 t2a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as side 1
XMs2b s2 g1 t2b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as side 1
XMs2c s2 g2 t2c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as side 1
XMs2d s2 g3 t2d vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as side 1

* pfet loads and 1:8 output mirrors
* The 1:8 ratio lets the degeneration resistors be 8 times smaller than 2/gm.
XMl1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight mirror units, long for flicker, 0.72 V drop at the gsel 15 idle current
XMl2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMl1
XMo1 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit sources an eighth of the inp side, saturated up to 0.88 VDD
XMo2 m2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, an eighth of the inn side

* nfet mirror returns the inn side to the output
XMn3 m2 m2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 um2 for flicker, low gm for thermal noise, saturated down to 0.40 VDD
XMn4 out m2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMn3
.ends gm
