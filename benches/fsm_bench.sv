// Band-select testbench around the model
`timescale 1ns/1fs
module fsm_bench;
  localparam real T_REF = 25.0;
  localparam real F_TARGET = 2.4e9;
  localparam real TWO_PI = 6.283185307179586;
  localparam integer M_FINE = 32768;
  localparam integer M_COARSE = 4096;
  localparam integer TIMEOUT = 256;
  localparam integer BAND_MARGIN = 2;
  localparam real START_BUDGET = 0.73e6;
  localparam real TIME_BUDGET_MS = 5.0;
  localparam real STOP_NS = 6.0e6;
  localparam real GM_KVCO_NOMINAL = 828.0e6;

  logic ref_clk = 1'b0, rst_n = 1'b1, start = 1'b0;
  logic manual = 1'b0, alt_up = 1'b1;
  logic [3:0] band_in = '0, gsel_in = '0;
  logic [7:0] preset_in = '0;
  logic div_out, released;
  logic [3:0] b, g;
  logic [7:0] p;
  logic preset_on, div_en, done;
  logic tie;
  real phase, held, kpd, delay, threshold;
  integer expect_timeout, failures;

  band_select dut (.ref_clk, .rst_n, .start, .manual, .band_in, .preset_in, .alt_up, .gsel_in,
                   .div_out, .released, .b, .p, .g, .preset_on, .div_en, .done);
  bank_vco circuit (.ref_clk, .b, .p, .preset_on, .div_en, .div_out, .phase);
  detector sampler (.ref_edge(ref_clk), .phase(phase), .kpd(kpd), .delay(delay), .sigma(0.0), .seed(1),
                    .held(held));
  release_guard guard (.ref_edge(ref_clk), .held(held), .request(!preset_on), .threshold(threshold),
                       .start_open(1'b0), .tie(tie));
  assign released = !tie;

  always #(T_REF / 2) ref_clk = ~ref_clk;

  // read the case
  task load_case(input string path);
    integer fd, code, status;
    reg [8*24-1:0] key;
    reg [8*256-1:0] rest;
    real v, f;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "fsm_bench: cannot open %0s", path);
    while (!$feof(fd)) begin
      status = $fscanf(fd, "%s", key);
      if (status != 1) break;
      if (key == "#") status = $fgets(rest, fd);
      else if (key == "point") begin
        if ($fscanf(fd, "%d %f %f", code, v, f) != 3) $fatal(1, "fsm_bench: garbled point in %0s", path);
        circuit.load_point(code, v, f);
      end else begin
        if ($fscanf(fd, "%f", v) != 1) $fatal(1, "fsm_bench: no value for %0s in %0s", key, path);
        if (key == "vdd") circuit.vdd = v;
        else if (key == "offset_hz") circuit.offset = v;
        else if (key == "divider_shift_hz") circuit.divider_shift = v;
        else if (key == "phase_deg") circuit.phase_request = v * TWO_PI / 360.0;
        else if (key == "first_edge_ns") circuit.first_edge = v;
        else if (key == "kpd") kpd = v;
        else if (key == "delay_ns") delay = v;
        else if (key == "threshold") threshold = v;
        else if (key == "manual") manual = (v != 0.0);
        else if (key == "band_in") band_in = $rtoi(v);
        else if (key == "preset_in") preset_in = $rtoi(v);
        else if (key == "alt_up") alt_up = (v != 0.0);
        else if (key == "gsel_in") gsel_in = $rtoi(v);
        else if (key == "expect_timeout") expect_timeout = $rtoi(v);
        else $fatal(1, "fsm_bench: unknown key %0s in %0s", key, path);
      end
    end
    $fclose(fd);
  endtask

  task fail(input string what);
    failures = failures + 1;
    $display("FAIL %s", what);
  endtask

  // gm setting that the gsel table should give for a count difference
  function integer gsel_rule(input real delta_counts);
    real kvco;
    integer n;
    kvco = delta_counts * (F_TARGET / M_FINE) / (16.0 * 0.44 * 1.8 / 255.0);
    if (kvco <= 0.0) return 15;
    n = $rtoi(GM_KVCO_NOMINAL / kvco + 0.5) - 1;
    if (n < 0) n = 0;
    if (n > 15) n = 15;
    return n;
  endfunction

  // watch the sequence
  realtime t_release_reset, t_div_off, t_request, t_released, t_done, t_move;
  integer div_rises_after_off, preset_rises_after_request, edges_after_request, move_edge;
  logic [7:0] p_request, p_moved;
  real f_request;

  initial begin
    t_div_off = -1; t_request = -1; t_released = -1; t_done = -1; t_move = -1;
    div_rises_after_off = 0; preset_rises_after_request = 0; edges_after_request = 0; move_edge = -1;
  end

  logic div_was_on = 1'b0;
  always @(posedge div_en) begin
    if (t_div_off >= 0) div_rises_after_off = div_rises_after_off + 1;
    div_was_on = 1'b1;
  end
  always @(negedge div_en) if (div_was_on) t_div_off = $realtime;
  always @(negedge preset_on) begin
    t_request = $realtime;
    p_request = p;
    f_request = circuit.tank_frequency();
  end
  always @(posedge preset_on) if (t_request >= 0) preset_rises_after_request = preset_rises_after_request + 1;
  always @(posedge released) if (t_released < 0) t_released = $realtime;
  always @(posedge done) if (t_done < 0) t_done = $realtime;
  always @(posedge ref_clk) if (t_request >= 0 && t_released < 0) edges_after_request = edges_after_request + 1;
  always @(p) if (t_request >= 0 && t_move < 0) begin
    t_move = $realtime;
    p_moved = p;
    move_edge = edges_after_request;
  end

  // run one case and check it
  string path;
  real f_band, f_above, f_final, f_lower, f_upper, f_other, f_moved, error, error_moved, delta, kvco_true;
  integer other, coarse, low_rule, high_rule;
  real elapsed_ms;

  initial begin
    failures = 0;
    expect_timeout = 0;
    kpd = 0.4;
    delay = 1.0;
    threshold = 0.156;
    if (!$value$plusargs("case=%s", path)) $fatal(1, "fsm_bench: no +case=FILE");
    load_case(path);

    // reset with an edge, then release it between REF edges
    #1 rst_n = 1'b0;
    #(2.0 * T_REF) rst_n = 1'b1;
    t_release_reset = $realtime;
    fork
      wait (done);
      #(STOP_NS);
    join_any
    #(4.0 * T_REF);

    elapsed_ms = (t_done - t_release_reset) * 1e-6;
    $display("result band %0d preset %0d gsel %0d", b, p_request, g);
    $display("time_ms %.4f", t_done >= 0 ? elapsed_ms : -1.0);

    // finish within the time budget
    if (t_done < 0) fail("done never rose");
    else if (!manual && elapsed_ms > TIME_BUDGET_MS) fail($sformatf("band select took %.3f ms", elapsed_ms));

    // divider down before the request, request before release, release before done
    if (t_request < 0) fail("preset_on never fell");
    if (!manual && t_div_off < 0) fail("the divider was never powered down");
    if (manual && t_div_off >= 0) fail("the divider ran in manual mode");
    if (t_div_off >= 0 && t_request >= 0 && t_request - t_div_off < 0.9 * T_REF)
      fail($sformatf("preset_on fell %.1f ns after the divider's power-down", t_request - t_div_off));
    if (div_rises_after_off != 0) fail("the divider came back on after its power-down");
    if (div_en) fail("the divider is on at the end");
    if (preset_rises_after_request != 0) fail("preset_on rose again after the request");
    if (t_released >= 0 && t_released < t_request) fail("released came before the request");
    if (t_done >= 0 && (t_released < 0 || t_done < t_released)) fail("done rose before released");

    // start error with the divider off, at the request and after any move
    error = f_request - F_TARGET;
    $display("start_error_hz %.1f", error);
    if (error > START_BUDGET || error < -START_BUDGET) fail($sformatf("start error %.3f MHz", error * 1e-6));

    if (manual) begin
      // the host's codes go straight to the circuit
      if (b !== band_in || p_request !== preset_in || g !== gsel_in) fail("manual codes not passed on");
    end else begin
      // largest band code that reaches the target with the search's margin, within a count
      f_band = circuit.frequency_at(b, 255);
      f_above = (b < 15) ? circuit.frequency_at(b + 1, 255) : 0.0;
      $display("band_top_hz %.1f next_top_hz %.1f", f_band, f_above);
      if (f_band < F_TARGET) fail($sformatf("band %0d does not reach the target", b));
      if (b < 15 && f_above >= F_TARGET * (1.0 + (BAND_MARGIN + 1.5) / M_COARSE))
        fail($sformatf("band %0d is not the largest that reaches the target", b));

      // nearer of the two bracketing presets, inside the DAC's range
      f_final = circuit.frequency_at(b, p_request);
      f_lower = (p_request > 0) ? circuit.frequency_at(b, p_request - 1) : f_final;
      f_upper = (p_request < 255) ? circuit.frequency_at(b, p_request + 1) : f_final;
      if (p_request < 1 || p_request > 254) fail($sformatf("preset %0d at the end of the DAC", p_request));
      if ($abs(f_final - F_TARGET) > $abs(f_lower - F_TARGET) + 2.0 * F_TARGET / M_FINE
          || $abs(f_final - F_TARGET) > $abs(f_upper - F_TARGET) + 2.0 * F_TARGET / M_FINE)
        fail($sformatf("preset %0d is not the nearer of its neighbours", p_request));

      // gm setting from KVCO over 16 presets at the binary search's code, within a count of the difference
      coarse = dut.coarse_code;
      other = (coarse >= 16) ? coarse - 16 : coarse + 16;
      delta = (circuit.frequency_at(b, coarse) - circuit.frequency_at(b, other)) * M_FINE / F_TARGET;
      if (other > coarse) delta = -delta;
      kvco_true = delta * (F_TARGET / M_FINE) / (16.0 * 0.44 * circuit.vdd / 255.0);
      low_rule = gsel_rule(delta + 1.5);
      high_rule = gsel_rule(delta - 1.5);
      $display("kvco_mhz_per_v %.2f gm_kvco_error_pct %.1f", kvco_true * 1e-6,
               100.0 * ((g + 1) * 1.0e-6 * kvco_true / (GM_KVCO_NOMINAL * 1.0e-6) - 1.0));
      if (g < low_rule || g > high_rule)
        fail($sformatf("gsel %0d outside %0d to %0d for %.1f counts", g, low_rule, high_rule, delta));
      if (coarse > p_request + 16 || coarse + 16 < p_request)
        fail($sformatf("KVCO taken at preset %0d, more than 16 from %0d", coarse, p_request));
    end

    // a time-out moves the preset once, to the other bracketing code
    if (t_move >= 0) begin
      error_moved = circuit.tank_frequency() - F_TARGET;
      $display("moved preset %0d to %0d after %0d edges, start error %.1f Hz", p_request, p_moved, move_edge,
               error_moved);
      if (move_edge < TIMEOUT - 1 || move_edge > TIMEOUT + 1)
        fail($sformatf("the preset moved %0d edges after the request", move_edge));
      if (p_moved != p_request + 1 && p_moved + 1 != p_request)
        fail($sformatf("the preset moved from %0d to %0d", p_request, p_moved));
      if (manual && p_moved != (alt_up ? p_request + 1 : p_request - 1)) fail("manual move against alt_up");
      if (error_moved > START_BUDGET || error_moved < -START_BUDGET)
        fail($sformatf("start error %.3f MHz after the move", error_moved * 1e-6));
      if (t_released >= 0 && t_released < t_move) fail("released came before the move");
    end
    if (expect_timeout && t_move < 0) fail("no time-out although the start error is near zero");
    $display("released_after_edges %0d", edges_after_request);
    $display("failures %0d", failures);
    $display("end of case");
    $finish;
  end
endmodule
