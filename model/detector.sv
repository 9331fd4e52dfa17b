// Sampling phase detector, master-slave
`timescale 1ns/1fs
module detector (
  input  logic ref_edge,
  input  real  phase,      // rad, tank against the stable null
  input  real  kpd,        // V/rad at the gm input
  input  real  delay,      // ns, slave settling
  input  real  sigma,      // rad rms a sample, in-band noise referred to phase
  input  integer seed,
  output real  held        // V, differential at the gm input
);
  import noise::*;

  integer state;
  real draw, sample;

  initial begin
    held = 0.0;
    #0 state = seed;
  end

  // Sample at the REF edge and copy to the slave after its settling delay
  always @(posedge ref_edge) begin
    draw = 0.0;
    if (sigma > 0.0) gaussian(state, draw);
    sample = kpd * $sin(phase + sigma * draw);
    held <= #(delay) sample;
  end
endmodule
