* Inversion-mode varactor
.subckt varactor p n vctrl vdd
* Regular and low-threshold halves put their C-V edges 0.35 V apart, so KVCO stays
* within a factor of two over the preset window
XMp p vctrl p vdd sky130_fd_pr__pfet_01v8 w=26 l=0.5 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74   $ W*L sets KVCO near 80 MHz/V at 2.4 GHz
XMp_lvt p vctrl p vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=0.5 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74   $ same area, edge at higher vctrl
XMn n vctrl n vdd sky130_fd_pr__pfet_01v8 w=26 l=0.5 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74   $ matched to XMp
XMn_lvt n vctrl n vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=0.5 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74   $ matched to XMp_lvt
.ends varactor
