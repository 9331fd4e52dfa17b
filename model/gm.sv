// Transconductor with its current limit
`timescale 1ns/1fs
module gm (
  input  real held,    // V
  input  real gm,      // S
  input  real limit,   // A
  output real current  // A into the filter
);
  real drive;

  // The slave reaches gm inverted, so a tank ahead of the reference pulls vctrl down
  always @* begin
    drive = -gm * held;
    if (drive > limit) drive = limit;
    if (drive < -limit) drive = -limit;
    current = drive;
  end
endmodule
