* frolock top
.subckt frolock ref en b3 b2 b1 b0 p7 p6 p5 p4 p3 p2 p1 p0 g3 g2 g1 g0 preset_on div_en
+ outp outn div_out released vctrl vdd vss

* oscillator
xvco outp outn vctrl b3 b2 b1 b0 en vdd vss vco

* sampling detector and transconductor
xmsspd outp outn ref held_p held_n en vdd vss msspd
xgm held_n held_p icp g3 g2 g1 g0 en vdd vss gm

* release guard, filter and preset
* The tie to the preset opens only at a REF edge where the held voltage is clear of both nulls.
xguard held_p held_n ref preset_on preset_tie released en vdd vss release_guard
xfilter icp vctrl tap preset_tie vdd vss loop_filter
xpreset tap p7 p6 p5 p4 p3 p2 p1 p0 preset_tie vdd vss preset_dac

* band-select divider
xdiv outp outn div_out div_en vdd vss divider

* estimated wire loads between blocks
cw_outp outp vss 8f $ tank to sampler and divider, about 80 um of met3 each side
cw_outn outn vss 8f $ matched to outp
cw_held_p held_p vss 2f $ slave to gm input, about 20 um
cw_held_n held_n vss 2f $ matched to held_p
cw_icp icp vss 3f $ gm output to filter, about 30 um
cw_vctrl vctrl vss 5f $ filter to varactor gates, about 50 um
cw_tap tap vss 2f $ preset DAC to filter switch
cw_ref ref vss 5f $ reference input to detector buffer
cw_div div_out vss 5f $ divider output to the port
cw_tie preset_tie vss 3f $ guard to filter and preset switches, about 30 um
cw_released released vss 2f $ guard output to the port
.ends frolock
