// Release guard, window comparator on the held voltage and a flip-flop on REF
`timescale 1ns/1fs
module release_guard (
  input  logic ref_edge,
  input  real  held,       // V, the value before this edge's new sample reaches the slave
  input  logic request,    // 1 once preset_on has fallen
  input  real  threshold,  // V
  input  logic start_open, // 1 opens the tie at the first edge, for a run that starts locked
  output logic tie         // 1 while vctrl is held at the preset
);
  initial tie = 1'b1;

  always @(posedge ref_edge)
    if (start_open || (request && tie && (held > threshold || held < -threshold))) tie <= 1'b0;
endmodule
