* loop filter with preset tie
.subckt loop_filter iin vctrl tap preset_on vdd vss

* preset_on inverter
XMinvp preset_b preset_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four small switch gates
XMinvn preset_b preset_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet for a centred threshold

* zero resistor and integrating capacitor
* The varactor's gates and the wiring on vctrl, about 0.4 pF, are the ripple capacitor; a MIM
* beside them would pull the ripple pole under 20 MHz, into the phase margin at the fast corner.
* A low R with a large gm gives the same loop gain with the ripple pole higher. The gsel table
* sets gm times KVCO to 13.8 uS at 60 MHz/V for this R, as high as the fast corner's margin
* allows, so that the slow corners with their smaller tank swing still lock within 30 cycles.
XRzero vctrl zero vss sky130_fd_pr__res_high_po_0p69 l=20.11 $ 471 ohm/um and 0.53 k of heads give R = 10 k
XC1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10 $ ten 1.82 pF plates give C1 = 18.2 pF for the 0.87 MHz zero

* preset tie to the DAC tap
XMtien vctrl preset_on tap vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt so the gate overlaps the pfet at mid window at ss_cold and 1.62 V
XMtiep vctrl preset_b tap vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ conducts at the high end, under 2 k in series with the tap, low vt as XMtien

* gm current to vctrl in normal operation
XMrunn iin preset_b vctrl vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, carries microamps, keeps the release kick small, low vt for mid window at ss_cold
XMrunp iin preset_on vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low vt as XMrunn, shortest lvt length

* gm current to the dummy during band select
XMdumn iin preset_on dummy vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of XMrunn so the gm output sees one load
XMdump iin preset_b dummy vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of XMrunp

* dummy held at mid window, only while preset_on is high
XMdiv divtop preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the divider current in normal operation
XRdivtop divtop dummy vss sky130_fd_pr__res_high_po_0p35 l=77.4 $ 78 k and 139 k hold the dummy at 0.64 VDD through 50 k
XRdivbot dummy vss vss sky130_fd_pr__res_high_po_0p35 l=138.7 $ bottom of the 0.64 VDD divider
.ends loop_filter
