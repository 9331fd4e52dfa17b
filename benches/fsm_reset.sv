// Band-select reset test
`timescale 1ns/1ps
module fsm_reset;
  localparam real T_REF = 25.0;

  logic ref_clk = 1'b0, rst_n = 1'b1, start = 1'b0, div_out = 1'b0, released = 1'b0;
  logic manual;
  logic [3:0] band_in = 4'd9, gsel_in = 4'd5;
  logic [7:0] preset_in = 8'd100;
  logic alt_up = 1'b1;
  logic [3:0] b, g;
  logic [7:0] p;
  logic preset_on, div_en, done;
  integer unknown = 0;
  integer checks = 0;

  band_select dut (.ref_clk, .rst_n, .start, .manual, .band_in, .preset_in, .alt_up, .gsel_in,
                   .div_out, .released, .b, .p, .g, .preset_on, .div_en, .done);

  always #(T_REF / 2) ref_clk = ~ref_clk;
  always #(10.4) if (div_en === 1'b1) div_out = ~div_out;

  // count unknown bits on every output
  task check(input string when);
    integer bits;
    bits = 0;
    for (int i = 0; i < 4; i++) bits += (b[i] !== 1'b0 && b[i] !== 1'b1) + (g[i] !== 1'b0 && g[i] !== 1'b1);
    for (int i = 0; i < 8; i++) bits += (p[i] !== 1'b0 && p[i] !== 1'b1);
    bits += (preset_on !== 1'b0 && preset_on !== 1'b1) + (div_en !== 1'b0 && div_en !== 1'b1)
            + (done !== 1'b0 && done !== 1'b1);
    checks += 1;
    if (bits != 0) $display("unknown %0d output bits %s: b %b p %b g %b preset_on %b div_en %b done %b",
                            bits, when, b, p, g, preset_on, div_en, done);
    unknown += bits;
  endtask

  // reset from power-up in one mode, then run a while
  task reset_and_run(input logic mode);
    manual = mode;
    #1 rst_n = 1'b0;
    #1 check($sformatf("at reset, manual %0d", mode));
    #(3 * T_REF) check($sformatf("during reset, manual %0d", mode));
    rst_n = 1'b1;
    repeat (40) begin
      @(negedge ref_clk);
      check($sformatf("after reset, manual %0d", mode));
    end
  endtask

  initial begin
    reset_and_run(1'b0);
    reset_and_run(1'b1);
    $display("checks %0d", checks);
    $display("unknown %0d", unknown);
    $finish;
  end
endmodule
