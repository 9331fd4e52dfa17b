* master-slave sampling phase detector
.subckt msspd vp vn ref outp outn en vdd vss

* reference buffer
XMr1p ref_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small input load on the 50 ohm reference line
XMr1n ref_n ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet for a centred threshold
XMr2p clock ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fans out to the toggle clock gates
XMr2n clock ref_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet
XMr3p clock_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local complement for the toggle
XMr3n clock_b clock vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet

* enable inverter, resets the toggle
XMenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum drive
XMenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet

* toggle flip-flop, master latch transparent while clock is low
XMtm1n qb clock_b ma vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum transmission gate
XMtm1p qb clock ma vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum transmission gate
XMim1p mb ma vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch inverter, drives the slave gate
XMim1n mb ma vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch inverter
XMfm1p fm1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum keeper
XMfm2p ma clock_b fm1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper on while clock is high
XMfm2n ma clock fm2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper on while clock is high
XMfm1n fm2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum keeper

* slave latch, transparent while clock is high, reset by en_b
XMts1n mb clock sa vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum transmission gate
XMts1p mb clock_b sa vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum transmission gate
XMnr1p nr1 sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor2 pull-up, doubled for the stack
XMnr2p q en_b nr1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor2 pull-up, doubled for the stack
XMnr1n q sa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2 pull-down
XMnr2n q en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset pull-down
XMfs1p fs1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum keeper
XMfs2p sa clock fs1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper on while clock is low
XMfs2n sa clock_b fs2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper on while clock is low
XMfs1n fs2 q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum keeper
XMqbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement, feeds back as D
XMqbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet

* overlap pulse, high from each rising REF edge until its delayed copy rises
* Both masters open on the falling edge of this one pulse through identical gates, so A and B sample at the same delay after REF.
* The pulse is taken from ref_n rather than clock because the toggle loads clock differently in its two states.
XMdl1p ref_delay ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel for delay
XMdl2p ref_delay en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the pulse off when en is low
XMdl1n ref_delay ref_n dl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, falls on the idle edge
XMdl2n dl1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nand2 pull-down
XMdl3p ref_delay_b ref_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel for delay
XMdl3n ref_delay_b ref_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel for delay
XMdl4p clock_late ref_delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharpens the edge into the pulse gate
XMdl4n clock_late ref_delay_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
XMov1p ov1 ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor2 pull-up, doubled for the stack
XMov2p overlap clock_late ov1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor2 pull-up, doubled for the stack
XMov1n overlap ref_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2 pull-down
XMov2n overlap clock_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down so the state-dependent master gate loads barely move the fall

* handover clock, the complement of the overlap pulse
* It rises from ref_delay_b, one gate ahead of the pulse's fall, so the incoming master can be timed to turn on as the outgoing one turns off.
XMhc1p overlap_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2 pull-up, idle edge
XMhc2p overlap_b ref_delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, so overlap_b rises ahead of the pulse fall and the incoming sampler crosses its threshold as the outgoing one does
XMhc1n overlap_b clock hc1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falls with the clock, ahead of the toggle
XMhc2n hc1 ref_delay_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ doubled for the stack

* master A gate, high (holding) unless q with overlap_b or the pre-toggle mb with the pulse
* The outgoing master turns off on the pulse's fall and the incoming one turns on as overlap_b rises, so both change at one edge with no overlap in between.
* mb holds the pre-toggle q while REF is high, so the toggle inside the pulse does not glitch the gate.
XMga1p ga1 q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ aoi22 pull-up, doubled for the stack
XMga2p ga1 overlap_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ aoi22 pull-up
XMga3p ga_n mb ga1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ aoi22 pull-up
XMga4p ga_n overlap ga1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ aoi22 pull-up, sets the sampling edge
XMga1n ga_n q ga2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ aoi22 pull-down, doubled for the stack
XMga2n ga2 overlap_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ aoi22 pull-down, sets the incoming edge
XMga3n ga_n mb ga3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ aoi22 pull-down
XMga4n ga3 overlap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ aoi22 pull-down
XMgb1p gab ga_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ buffer stage, fanout 4 into the doubled driver
XMgb1n gab ga_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer stage, half the pfet
XMgc1p gate_a gab vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives 40 um of sampler gate and 25 fF of line with a 20 ps edge
XMgc1n gate_a gab vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the pfet, doubled with it

* master B gate, the same from qb and the pre-toggle ma
XMgd1p gb1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as master A
XMgd2p gb1 overlap_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as master A
XMgd3p gb_n ma gb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as master A
XMgd4p gb_n overlap gb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as master A
XMgd1n gb_n qb gb2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as master A
XMgd2n gb2 overlap_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as master A
XMgd3n gb_n ma gb3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as master A
XMgd4n gb3 overlap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as master A
XMge1p gbb gb_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as master A
XMge1n gbb gb_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as master A
XMgf1p gate_b gbb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as master A
XMgf1n gate_b gbb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as master A

* slave gates, low while the master's gate is high in both its early and its buffered form
* The early form drops two inverters before the sampler gate, so a slave opens before its master tracks again.
XMsa1p gate_sa ga_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nand2, light load
XMsa2p gate_sa gate_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nand2, light load
XMsa1n gate_sa ga_n sa1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ doubled for the stack
XMsa2n sa1 gate_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ doubled for the stack
XMsb1p gate_sb gb_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as slave A
XMsb2p gate_sb gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as slave A
XMsb1n gate_sb gb_n sb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as slave A
XMsb2n sb1 gate_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as slave A

* master samplers, tank side on the drain
XMsap vp gate_a hold_ap vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 20 um keeps the series resistance well under the 440 ohm of the hold cap at 2.4 GHz
XMsan vn gate_a hold_an vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched to XMsap
XMsbp vp gate_b hold_bp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched to XMsap
XMsbn vn gate_b hold_bn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched to XMsap

* master hold caps
XCap hold_ap vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF keeps the held kT/C near -139 dBc/Hz at Kpd 0.31 V/rad
XCan hold_an vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ matched to XCap
XCbp hold_bp vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ matched to XCap
XCbn hold_bn vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ matched to XCap

* follower bias, 5 uA reference
XMfbsw fbias_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch
XRfbias fbias_top fbias vss sky130_fd_pr__res_high_po_0p35 l=190 $ 212 k sets 5 uA at tt
XMfbias fbias fbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one follower unit
XMfboff fbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ powers the followers down when en is low

* followers, 15 uA each
XMfap vdd hold_ap follow_ap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vt keeps the slave node near 1.1 V, area for flicker
XMfan vdd hold_an follow_an vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMfap
XMfbp vdd hold_bp follow_bp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMfap
XMfbn vdd hold_bn follow_bn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMfap
XMkap follow_ap fbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 uA settles the slave in 2 ns
XMkan follow_an fbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMkap
XMkbp follow_bp fbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMkap
XMkbn follow_bn fbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMkap

* slave switches
XMcap follow_ap gate_sa outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt for drive at the 1.1 V follower level, settles the slave in 2.3 ns
XMcan follow_an gate_sa outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMcap
XMcbp follow_bp gate_sb outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMcap
XMcbn follow_bn gate_sb outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMcap

* slave hold caps
XCsp outp vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 151 fF holds the gm input across the handover
XCsn outn vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ matched to XCsp
.ends msspd
