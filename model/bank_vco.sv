// VCO over all bank codes, preset DAC and divider, for band select
`timescale 1ns/1fs
module bank_vco (
  input  logic       ref_clk,
  input  logic [3:0] b,
  input  logic [7:0] p,
  input  logic       preset_on,
  input  logic       div_en,
  output logic       div_out,
  output real        phase      // rad, tank against the stable null at the next REF edge
);
  localparam integer MAX_POINTS = 16;
  localparam real TWO_PI = 6.283185307179586;
  localparam real F_REF = 40.0e6;
  localparam real RATIO = 60.0;
  localparam real WINDOW_LOW = 0.15;
  localparam real WINDOW_HIGH = 0.59;

  real table_v [0:15][0:MAX_POINTS-1];
  real table_f [0:15][0:MAX_POINTS-1];
  integer points [0:15];

  real vdd;             // V, the preset DAC's reference
  real offset;          // Hz added to every code, a bank offset
  real divider_shift;   // Hz, tank frequency with the divider off less with it running
  real phase_request;   // rad, tank phase at the REF edge of the release request
  real first_edge;      // ns from the divider's first enable to its first edge
  integer i;

  initial begin
    for (i = 0; i < 16; i = i + 1) points[i] = 0;
    vdd = 1.8;
    offset = 0.0;
    divider_shift = 0.0;
    phase_request = 0.0;
    first_edge = 3.0;
    div_out = 1'b0;
    phase = 0.0;
  end

  task load_point(input integer code, input real v, input real f);
    if (code < 0 || code > 15) $fatal(1, "bank_vco: code %0d outside 0 to 15", code);
    if (points[code] >= MAX_POINTS) $fatal(1, "bank_vco: more than %0d points at code %0d", MAX_POINTS, code);
    if (points[code] > 0 && (v <= table_v[code][points[code]-1] || f <= table_f[code][points[code]-1]))
      $fatal(1, "bank_vco: the table of code %0d must rise", code);
    table_v[code][points[code]] = v;
    table_f[code][points[code]] = f;
    points[code] = points[code] + 1;
  endtask

  function real preset_volts(input integer code);
    preset_volts = vdd * (WINDOW_LOW + (WINDOW_HIGH - WINDOW_LOW) * code / 255.0);
  endfunction

  // Interpolate a code's table linearly, extending its end segments
  function real table_frequency(input integer code, input real v);
    integer k;
    if (points[code] < 2) $fatal(1, "bank_vco: code %0d has fewer than two points", code);
    k = 0;
    while (k < points[code] - 2 && v > table_v[code][k+1]) k = k + 1;
    table_frequency = table_f[code][k] + (table_f[code][k+1] - table_f[code][k])
                      * (v - table_v[code][k]) / (table_v[code][k+1] - table_v[code][k]);
  endfunction

  // Tank frequency at a code and preset, divider running
  function real frequency_at(input integer code, input integer preset);
    frequency_at = table_frequency(code, preset_volts(preset)) + offset;
  endfunction

  function real tank_frequency();
    tank_frequency = frequency_at(b, p) + (div_en ? 0.0 : divider_shift);
  endfunction

  // Follow the codes and the divider's state
  real f_now, half_period;

  always @(b or p or div_en) begin
    f_now = tank_frequency();
    half_period = 0.5e9 * RATIO / f_now;
  end

  // Divider output at the tank frequency over 60 while the divider runs
  initial begin
    @(posedge div_en);
    #(first_edge);
    forever begin
      if (div_en) #(half_period) div_out = ~div_out;
      else #1.0;
    end
  end

  // Advance the tank phase between REF edges once the request has been made
  always @(negedge ref_clk)
    if (preset_on) phase = phase_request;
    else phase = phase + TWO_PI * (f_now - RATIO * F_REF) / F_REF;
endmodule
