// VCO phase against the reference, from the frozen band's f(vctrl) table
`timescale 1ns/1fs
module vco (
  input  logic solved,        // the filter has solved another interval
  input  real  vctrl_mean,    // V, mean over that interval
  input  logic period_start,  // 1 for the interval that ends on a REF edge
  input  real  f_ref,         // Hz
  input  real  ratio,         // 60
  input  real  sigma,         // rad rms random-walk step a reference period
  input  integer seed,
  output real  phase          // rad, excess tank phase against the stable null
);
  import noise::*;

  localparam integer MAX_POINTS = 64;
  localparam real TWO_PI = 6.283185307179586;

  real table_v [0:MAX_POINTS-1];
  real table_f [0:MAX_POINTS-1];
  integer points;
  integer state;
  real last, now, draw;

  initial begin
    points = 0;
    phase = 0.0;
    last = 0.0;
    #0 state = seed;
  end

  task load_point(input real v, input real f);
    if (points >= MAX_POINTS) $fatal(1, "vco: more than %0d table points", MAX_POINTS);
    if (points > 0 && (v <= table_v[points-1] || f <= table_f[points-1]))
      $fatal(1, "vco: the f(vctrl) table must rise");
    table_v[points] = v;
    table_f[points] = f;
    points = points + 1;
  endtask

  // Interpolate the table linearly, extending its end segments
  function real frequency(input real v);
    integer i;
    i = 0;
    while (i < points - 2 && v > table_v[i+1]) i = i + 1;
    frequency = table_f[i] + (table_f[i+1] - table_f[i]) * (v - table_v[i]) / (table_v[i+1] - table_v[i]);
  endfunction

  task start(input real phase_start);
    if (points < 2) $fatal(1, "vco: the f(vctrl) table needs two points");
    phase = phase_start;
    last = $realtime * 1e-9;
  endtask

  // Advance the phase over the interval at the frequency of its mean vctrl, which is exact
  // while vctrl stays on one segment of the table
  always @(solved) begin
    now = $realtime * 1e-9;
    phase = phase + TWO_PI * (frequency(vctrl_mean) - ratio * f_ref) * (now - last);
    last = now;

    // Free-running noise as a random walk, one Gaussian step a reference period
    if (period_start && sigma > 0.0) begin
      gaussian(state, draw);
      phase = phase + sigma * draw;
    end
  end
endmodule
