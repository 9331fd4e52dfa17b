// band_select for ngspice's d_cosim
`timescale 1ps / 1ps

module band_select_cosim #(
  // An output whose bit is 1 here leaves inverted, and the deck inverts it back
  // before its bridge
  parameter logic [18:0] POLARITY = '0
) (
  input  logic [22:0] in,
  output logic [18:0] out
);
  logic [3:0] b, g;
  logic [7:0] p;
  logic preset_on, div_en, done;

  band_select logic_block (
    .ref_clk(in[22]), .rst_n(in[21]), .start(in[20]), .manual(in[19]), .alt_up(in[18]),
    .div_out(in[17]), .released(in[16]), .band_in(in[15:12]), .preset_in(in[11:4]),
    .gsel_in(in[3:0]), .b(b), .p(p), .g(g), .preset_on(preset_on), .div_en(div_en), .done(done)
  );

  // d_cosim holds every output at 0 through the operating point
  assign out = {b, p, g, preset_on, div_en, done} ^ POLARITY;
endmodule
