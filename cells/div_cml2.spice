* CML divide-by-2 on the tank
.subckt div_cml2 inp inn out en vdd vss

* enable inverter
XMen1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XMen2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a balanced edge

* bias reference
XMref_on rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch drop under 20 mV at the reference current
XRref rtop nbias vss sky130_fd_pr__res_high_po_0p35 l=38 $ sets about 24 uA at tt from VDD less one Vgs
XMref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the clock-pair mirror
XMref_off nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the clock gates at 0 V when off

* input coupling and gate bias
XCp inp ckp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 fF passes two thirds of the tank swing to the clock gates
XCn inn ckn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ matches XCp
XRbp nbias ckp vss sky130_fd_pr__res_high_po_0p35 l=40 $ 40 kohm keeps the bias corner below 300 MHz
XRbn nbias ckn vss sky130_fd_pr__res_high_po_0p35 l=40 $ matches XRbp

* off-state load trim
* The clock pairs lose their channel charge when off, so each gate node gets a pfet that is inverted only when off and holds the tank load.
XMtrp enb ckp enb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ area sets the off-state charge to match the on state
XMtrn enb ckn enb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMtrp

* master latch, transparent while ckp is high
XR1p vdd q1p vss sky130_fd_pr__res_high_po_0p35 l=6 $ 7 kohm load puts the free-running output near 1.9 GHz at tt
XR1n vdd q1n vss sky130_fd_pr__res_high_po_0p35 l=6 $ matches XR1p
XM1tp q1p q2p s1t vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its capacitance slows the latch for locking at 2.14 to 2.76 GHz
XM1tn q1n q2n s1t vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM1tp
XM1hp q1p q1n s1h vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same size as the track pair so both phases load the node alike
XM1hn q1n q1p s1h vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM1hp
XM1ct s1t ckp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three units of the mirror, about 70 uA at rest
XM1ch s1h ckn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XM1ct

* slave latch, transparent while ckn is high
XR2p vdd q2p vss sky130_fd_pr__res_high_po_0p35 l=6 $ same load as the master
XR2n vdd q2n vss sky130_fd_pr__res_high_po_0p35 l=6 $ matches XR2p
XM2tp q2n q1p s2t vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same pair as the master
XM2tn q2p q1n s2t vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM2tp
XM2hp q2p q2n s2h vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same pair as the master
XM2hn q2n q2p s2h vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM2hp
XM2ct s2t ckn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the master clock pair
XM2ch s2h ckp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XM2ct

* CML to CMOS
XMat atail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, about 50 uA for a 300 ps edge into the inverter
XMap amir q2p atail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switches the tail fully with the 0.8 V latch swing of ss_hot
XMan aout q2n atail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMap
XMlp amir amir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror pole above 5 GHz
XMln aout amir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMlp
* park the amplifier output high when off
* A pull-down here would draw the mirror current through the input pair, whose gates sit at VDD when off.
XMaoff aout en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads aout least
XMi1n buf aout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the amplifier
XMi1p buf aout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* output NOR, holds the clock low when off
XMi2n out buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the TSPC clock gates
XMi3n out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static hold only
XMi3p nor_mid enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pfet pair twice as wide as an inverter's
XMi2p out buf nor_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMi3p
.ends div_cml2
