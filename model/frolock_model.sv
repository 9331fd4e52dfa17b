// Phase-domain model of the locked loop
`timescale 1ns/1fs
module frolock_model;
  localparam real TWO_PI = 6.283185307179586;
  // The blocks act at one instant in this order, 1 fs apart: filter and VCO, REF edge, trace
  localparam real ORDER = 1e-6;
  // REF edge 0 comes 1 ns after time 0, so every block waits on its inputs before it
  localparam real START = 1.0;

  // Figures from the block benches
  real kpd, delay, gm_value, current_limit, r, c1, c2, threshold;
  real f_ref, ratio, preset, request_phase, inband_dbc, vco_dbc, vco_offset;
  integer substeps, cycles, max_wait, seed, start_released, noise_on;

  // Loop signals
  logic step, solved, period_start, ref_edge, request, start_open;
  real held, current, vctrl, vctrl_mean, phase, dt, period;
  real sigma_inband, sigma_vco;
  logic tie;
  integer detector_seed, vco_seed;

  detector u_detector (.ref_edge(ref_edge), .phase(phase), .kpd(kpd), .delay(delay * 1e9),
                       .sigma(sigma_inband), .seed(detector_seed), .held(held));
  gm u_gm (.held(held), .gm(gm_value), .limit(current_limit), .current(current));
  loop_filter u_filter (.step(step), .current(current), .tie(tie), .preset(preset), .r(r), .c1(c1),
                        .c2(c2), .vctrl(vctrl), .vctrl_mean(vctrl_mean), .solved(solved));
  vco u_vco (.solved(solved), .vctrl_mean(vctrl_mean), .period_start(period_start), .f_ref(f_ref),
             .ratio(ratio), .sigma(sigma_vco), .seed(vco_seed), .phase(phase));
  release_guard u_guard (.ref_edge(ref_edge), .held(held), .request(request), .threshold(threshold),
                         .start_open(start_open), .tie(tie));

  integer file, trace, found, cycle, sub, release_edge, last_edge, points;
  reg [8*32-1:0] key;
  reg [8*512-1:0] parameter_path, trace_path;
  real value, f_point, instant;

  // Read 'name = value' lines, and 'point = vctrl frequency' for the table
  task read_parameters;
    reg [20:0] seen;
    seen = 0;
    points = 0;
    file = $fopen(parameter_path, "r");
    if (file == 0) $fatal(1, "model: cannot open %0s", parameter_path);
    while (!$feof(file)) begin
      found = $fscanf(file, " %s = %f", key, value);
      if (found == 2) begin
        case (key)
          "kpd": begin kpd = value; seen[0] = 1; end
          "delay": begin delay = value; seen[1] = 1; end
          "gm": begin gm_value = value; seen[2] = 1; end
          "current_limit": begin current_limit = value; seen[3] = 1; end
          "r": begin r = value; seen[4] = 1; end
          "c1": begin c1 = value; seen[5] = 1; end
          "c2": begin c2 = value; seen[6] = 1; end
          "threshold": begin threshold = value; seen[7] = 1; end
          "f_ref": begin f_ref = value; seen[8] = 1; end
          "ratio": begin ratio = value; seen[9] = 1; end
          "preset": begin preset = value; seen[10] = 1; end
          "request_phase": begin request_phase = value; seen[11] = 1; end
          "inband_dbc": begin inband_dbc = value; seen[12] = 1; end
          "vco_dbc": begin vco_dbc = value; seen[13] = 1; end
          "vco_offset": begin vco_offset = value; seen[14] = 1; end
          "substeps": begin substeps = $rtoi(value); seen[15] = 1; end
          "cycles": begin cycles = $rtoi(value); seen[16] = 1; end
          "max_wait": begin max_wait = $rtoi(value); seen[17] = 1; end
          "seed": begin seed = $rtoi(value); seen[18] = 1; end
          "start_released": begin start_released = $rtoi(value); seen[19] = 1; end
          "noise": begin noise_on = $rtoi(value); seen[20] = 1; end
          "point": begin
            found = $fscanf(file, " %f", f_point);
            if (found != 1) $fatal(1, "model: a table point lacks its frequency");
            u_vco.load_point(value, f_point);
            points = points + 1;
          end
          default: $fatal(1, "model: unknown parameter %0s", key);
        endcase
      end else if (found > 0 || !$feof(file)) begin
        $fatal(1, "model: unparsed line in %0s", parameter_path);
      end
    end
    $fclose(file);
    if (~&seen) $fatal(1, "model: parameters missing from %0s (mask %b)", parameter_path, seen);
  endtask

  initial begin
    step = 0;
    period_start = 0;
    ref_edge = 0;
    request = 0;
    start_open = 0;
    if (!$value$plusargs("parameters=%s", parameter_path)) $fatal(1, "model: no +parameters= file");
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "model: no +trace= file");
    read_parameters();
    if (delay <= 0.0 || delay * f_ref >= 0.5) $fatal(1, "model: slave delay outside 0 to half a period");
    if (substeps < 1) $fatal(1, "model: no sub-step");

    // Noise densities as a sample variance and a random-walk step
    // White phase of L dBc/Hz, sampled once a period, has a variance of L times f_ref, and a
    // 1/f^2 density of L at vco_offset is a random walk of 4 pi^2 f^2 T L a period.
    period = 1.0 / f_ref;
    dt = period / substeps;
    sigma_inband = noise_on ? $sqrt($pow(10.0, inband_dbc / 10.0) * f_ref) : 0.0;
    sigma_vco = noise_on ? $sqrt(TWO_PI * TWO_PI * vco_offset * vco_offset * period
                                 * $pow(10.0, vco_dbc / 10.0)) : 0.0;
    detector_seed = seed;
    vco_seed = seed + 7919;
    $display("substeps = %0d", substeps);
    $display("sigma_inband_rad = %.6e", sigma_inband);
    $display("sigma_vco_rad = %.6e", sigma_vco);
    $display("# the sidebands that the handover leaves at 20, 40 and 80 MHz are not in the model;");
    $display("# the loop bench reads them on transistors");

    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "model: cannot write %0s", trace_path);
    start_open = start_released;

    // Step the loop from REF edge 0, the request 1 ns after it
    release_edge = start_released ? 0 : -1;
    last_edge = start_released ? cycles : max_wait + 1 + cycles;
    for (cycle = 0; cycle <= last_edge; cycle = cycle + 1) begin
      for (sub = 0; sub < substeps; sub = sub + 1) begin
        instant = START + (cycle * period + sub * dt) * 1e9;
        if (instant > $realtime) #(instant - $realtime);
        if (cycle == 0 && sub == 0) u_vco.start(request_phase);
        period_start = (sub == 0 && cycle > 0);
        step = 1;
        if (sub == 0) begin
          #(ORDER) ref_edge = 1;
          #(ORDER) if (release_edge < 0 && !tie) begin
            release_edge = cycle;
            last_edge = cycle + cycles;
          end
          $fwrite(trace, "%0d %.15e %.9e %.9e %0d\n", cycle, phase, vctrl, held, tie);
        end
        #(ORDER) step = 0;
        period_start = 0;
        ref_edge = 0;
      end
    end
    $fclose(trace);
    $display("release_edge = %0d", release_edge);
    $display("edges = %0d", last_edge + 1);
    $display("model_done = 1");
    $finish;
  end

  // Request the release 1 ns after REF edge 0
  initial begin
    #(START + 1.0);
    request = 1;
  end
endmodule
