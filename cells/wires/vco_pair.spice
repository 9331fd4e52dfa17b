* Estimated wire loads of the drawn vco_pair (layout/vco_pair.tcl), for the schematic view.
* Each value is the drawn wiring between two nets as Magic extracts it from the drawn cell
* (make core), rounded to 0.5 fF. The substrate under the cell is the ground, 0, as the
* extraction ties it. LVS refuses ideal capacitors in
* cells/vco_pair.spice, so frolock.spice.schematic_netlist puts these lines inside the
* subcircuit when a bench simulates the schematic view.

* Interdigitated rails: the drain rails of p and n run between the tail rails
Cw_pn p n 28.5f          $ p and n drain rails side by side
Cw_pt p tail 55.5f       $ p drain rails beside the tail rails
Cw_nt n tail 56f         $ n drain rails beside the tail rails

* Over the substrate
Cw_t tail 0 61f          $ the p-well under the pair and the tail rails
Cw_p p 0 1f
Cw_n n 0 1f
