* release guard
.subckt release_guard held_p held_n ref preset_on preset_tie released en vdd vss

* enable inverter
XMenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum drive
XMenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet

* bias reference, about 2 uA at tt
XMbsw bias_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch, drops millivolts
XRbias bias_top nbias vss sky130_fd_pr__res_high_po_0p35 l=520 $ 580 k from VDD less one Vgs sets the 2 uA unit
XMbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, one 2 uA unit
XMboff nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ turns every current source off when en is low

* threshold divider, 8, 2 and 13 equal units from VDD
* The taps are 2 of 23 units apart, 0.087 VDD, so a ratio of equal units sets the threshold at every corner.
XMdsw div_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch, under 0.2 % of VDD at 3 uA
XRdiv1 div_top div1 vss sky130_fd_pr__res_high_po_0p69 l=50 $ 24 k unit, 0.69 um wide for matching
XRdiv2 div1 div2 vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv3 div2 div3 vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv4 div3 div4 vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv5 div4 div5 vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv6 div5 div6 vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv7 div6 div7 vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv8 div7 tap_hi vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv9 tap_hi div8 vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv10 div8 tap_lo vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv11 tap_lo div9 vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv12 div9 div10 vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv13 div10 div11 vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv14 div11 div12 vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv15 div12 div13 vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv16 div13 div14 vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv17 div14 div15 vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv18 div15 div16 vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv19 div16 div17 vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv20 div17 div18 vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv21 div18 div19 vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv22 div19 div20 vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit
XRdiv23 div20 vss vss sky130_fd_pr__res_high_po_0p69 l=50 $ same unit

* positive comparator, input stage
* Held and reference pairs are degenerated alike, so at the trip point both carry the same current split and their tails drop out.
XMpa1 x_p held_p sa1_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vt for the 0.85 V slave level at ss_cold, area for matching
XMpa2 y_p held_n sa2_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the pair
XMpb1 y_p tap_hi sb1_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the held pair
XMpb2 x_p tap_lo sb2_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the held pair
XRpa1 sa1_p ta_p vss sky130_fd_pr__res_high_po_0p69 l=105 $ 50 k keeps the pair linear beyond 0.3 V
XRpa2 sa2_p ta_p vss sky130_fd_pr__res_high_po_0p69 l=105 $ matched
XRpb1 sb1_p tb_p vss sky130_fd_pr__res_high_po_0p69 l=105 $ matched
XRpb2 sb2_p tb_p vss sky130_fd_pr__res_high_po_0p69 l=105 $ matched
XMpta ta_p nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA tail, twice the bias unit
XMptb tb_p nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the other tail
XRplx vdd x_p vss sky130_fd_pr__res_high_po_0p35 l=179 $ 200 k load, gain 2.2, narrow to keep its own capacitance low
XRply vdd y_p vss sky130_fd_pr__res_high_po_0p35 l=179 $ matched

* positive comparator, gain and output stages
XMpc1 d_p y_p t_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt at the 0.8 V load level, area for matching
XMpc2 z_p x_p t_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the pair
XMpct t_p nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA tail
XMpmd d_p d_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode, area for matching
XMpmo z_p d_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output, matched to the diode
XMpgp o_p z_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate keeps the mirror node fast
XMpgn o_p nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA sink
XMpoff o_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the output inside the window when en is low
XMpdoff d_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks the mirror at VDD when en is low, so it does not creep up in subthreshold
XMpzoff z_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks the mirror output at VDD when en is low
XMpip c_p o_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, high when tripped
XMpin c_p o_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* negative comparator, input stage
* Held and reference pairs are degenerated alike, so at the trip point both carry the same current split and their tails drop out.
XMna1 x_n held_n sa1_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vt for the 0.85 V slave level at ss_cold, area for matching
XMna2 y_n held_p sa2_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the pair
XMnb1 y_n tap_hi sb1_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the held pair
XMnb2 x_n tap_lo sb2_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the held pair
XRna1 sa1_n ta_n vss sky130_fd_pr__res_high_po_0p69 l=105 $ 50 k keeps the pair linear beyond 0.3 V
XRna2 sa2_n ta_n vss sky130_fd_pr__res_high_po_0p69 l=105 $ matched
XRnb1 sb1_n tb_n vss sky130_fd_pr__res_high_po_0p69 l=105 $ matched
XRnb2 sb2_n tb_n vss sky130_fd_pr__res_high_po_0p69 l=105 $ matched
XMnta ta_n nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA tail, twice the bias unit
XMntb tb_n nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the other tail
XRnlx vdd x_n vss sky130_fd_pr__res_high_po_0p35 l=179 $ 200 k load, gain 2.2, narrow to keep its own capacitance low
XRnly vdd y_n vss sky130_fd_pr__res_high_po_0p35 l=179 $ matched

* negative comparator, gain and output stages
XMnc1 d_n y_n t_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt at the 0.8 V load level, area for matching
XMnc2 z_n x_n t_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the pair
XMnct t_n nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA tail
XMnmd d_n d_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode, area for matching
XMnmo z_n d_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output, matched to the diode
XMngp o_n z_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate keeps the mirror node fast
XMngn o_n nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA sink
XMnoff o_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the output inside the window when en is low
XMndoff d_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks the mirror at VDD when en is low, so it does not creep up in subthreshold
XMnzoff z_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks the mirror output at VDD when en is low
XMnip c_n o_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, high when tripped
XMnin c_n o_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* reset, high while preset_on is high or en is low
XMrs1p rs1 preset_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2 pull-up, doubled for the stack
XMrs2p rst_b en_b rs1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2 pull-up, doubled for the stack
XMrs1n rst_b preset_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2 pull-down
XMrs2n rst_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2 pull-down
XMrsip rst rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the master reset
XMrsin rst rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet

* clock, REF gated by en
XMck1p ckb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nand2, small load on the reference line
XMck2p ckb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nand2
XMck1n ckb en ck1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nand2 pull-down, en on the output side so REF cannot pump the inner node while off
XMck2n ck1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nand2 pull-down
XMckip ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four transmission gates
XMckin ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet

* data, low while either comparator trips or the guard has released
XMd1p d1 c_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nor3 pull-up, tripled for the stack
XMd2p d2 c_n d1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nor3 pull-up
XMd3p data_b q d2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nor3 pull-up
XMd1n data_b c_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor3 pull-down
XMd2n data_b c_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor3 pull-down
XMd3n data_b q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor3 pull-down

* master latch, transparent while the clock is low
XMtm1n data_b ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum transmission gate
XMtm1p data_b ck m1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum transmission gate
XMm1p mr1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2 pull-up, doubled for the stack
XMm2p m2 rst mr1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2 pull-up, doubled for the stack
XMm1n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2 pull-down
XMm2n m2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset pull-down
XMmkip mk m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum keeper inverter
XMmkin mk m2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum keeper inverter
XMtm2n mk ck m1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper gate, on while the clock is high
XMtm2p mk ckb m1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper gate, on while the clock is high

* slave latch, transparent while the clock is high
XMts1n m2 ck s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum transmission gate
XMts1p m2 ckb s1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum transmission gate
XMs1p qb s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2 pull-up
XMs2p qb rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset pull-up
XMs1n qb s1 sr1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2 pull-down, doubled for the stack
XMs2n sr1 rst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2 pull-down, doubled for the stack
XMqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the keeper, the data gate and the tie buffer
XMqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet
XMts2n q ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper gate, on while the clock is low
XMts2p q ck s1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper gate, on while the clock is low

* outputs
XMtiep preset_tie q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the loop filter's tie gates, about 15 fF
XMtien preset_tie q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
XMrelp released qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the band-select input
XMreln released qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
.ends release_guard
