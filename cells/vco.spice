* LC VCO
.subckt vco p n vctrl b3 b2 b1 b0 en vdd vss
Xcoil p n vdd coil
Xpair p n tail vco_pair
Xtail tail en vdd vss vco_tail
Xbank p n b3 b2 b1 b0 vdd vss cap_bank
Xvaractor p n vctrl vdd vss varactor

* Estimated wire loads
Cwire_p p vss 12f      $ tank route across the core, per side
Cwire_n n vss 12f      $ tank route across the core, per side
Cwire_tail tail vss 5f $ pair to tail source
Cwire_vctrl vctrl vss 5f $ filter to varactor gates
.ends vco
