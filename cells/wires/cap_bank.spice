* Estimated wire loads of the drawn cap_bank (layout/cap_bank.tcl), for the schematic view.
* Each value is the drawn wiring between two nets as Magic extracts it from the drawn cell
* (make core), rounded to 0.5 fF; the 98 pairs under 2 fF (33 fF in all) are left out.
* LVS refuses ideal capacitors in cells/cap_bank.spice, so frolock.spice.schematic_netlist puts
* these lines inside the subcircuit when a bench simulates the schematic view.

* Tank spines: p and n on metal4 and metal5 beside each other over the array
Cw_pn p n 43f            $ the two spines side by side
Cw_p p vss 29f           $ p spine over the substrate
Cw_n n vss 28.5f         $ n spine over the substrate

* Unit edges: each MIM unit's top plate on the spine over its bottom-plate strap, 8 fF a unit
Cw_p3 mp3 p 63.5f        $ 8 units
Cw_n3 mn3 n 64f          $ 8 units
Cw_p2 mp2 p 32f          $ 4 units
Cw_n2 mn2 n 32f          $ 4 units
Cw_p1 mp1 p 16f          $ 2 units
Cw_n1 mn1 n 16f          $ 2 units
Cw_p0 mp0 p 8f           $ 1 unit
Cw_n0 mn0 n 8f           $ 1 unit

* Switch straps: mp and mn of one bit run side by side to the switch in the middle, 7 fF a unit
Cw_s3 mp3 mn3 57f
Cw_s2 mp2 mn2 28f
Cw_s1 mp1 mn1 14f
Cw_s0 mp0 mn0 7f

* Switch-node tracks over the substrate
Cw_gp3 mp3 vss 28.5f
Cw_gn3 mn3 vss 36f
Cw_gp2 mp2 vss 14.5f
Cw_gn2 mn2 vss 18.5f
Cw_gp1 mp1 vss 8f
Cw_gn1 mn1 vss 10f
Cw_gp0 mp0 vss 4.5f
Cw_gn0 mn0 vss 5.5f

* Neighbouring metal3 tracks of the switch nodes in the channel
Cw_pp23 mp2 mp3 20f
Cw_nn23 mn2 mn3 20f
Cw_pp12 mp1 mp2 11.5f
Cw_nn12 mn1 mn2 11.5f
Cw_pp13 mp1 mp3 6f
Cw_nn13 mn1 mn3 6f
Cw_pp01 mp0 mp1 3f
Cw_nn01 mn0 mn1 3f
Cw_pp02 mp0 mp2 2.5f
Cw_nn02 mn0 mn2 2.5f
Cw_pp03 mp0 mp3 2.5f
Cw_nn03 mn0 mn3 2.5f

* Bit lines: b tracks in the channel, beside each other and beside the switch nodes
Cw_b3 b3 vss 17.5f
Cw_b2 b2 vss 11f
Cw_b1 b1 vss 8f
Cw_b0 b0 vss 6.5f
Cw_b23 b2 b3 15f
Cw_b12 b1 b2 12f
Cw_b01 b0 b1 10.5f
Cw_b3n b3 mn3 22.5f
Cw_b3p b3 mp3 10.5f
Cw_b2n b2 mn2 5f
Cw_b2p b2 mp2 5f
Cw_b1n b1 mn1 3f
Cw_b1p b1 mp1 3f
Cw_b0p b0 mp3 9.5f
Cw_b1p3 b1 mp3 3f
Cw_b2p3 b2 mp3 2.5f
Cw_b1n3 b1 mn3 2f

* Bias lines of the off-state resistors, and the supply rails
Cw_i01 bias0 bias1 3.5f
Cw_i12 bias1 bias2 4f
Cw_i23 bias2 bias3 4f
Cw_i0 bias0 vss 2.5f
Cw_i3 bias3 vss 2.5f
Cw_dd vdd vss 7.5f
