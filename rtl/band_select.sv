// Band-select logic
module band_select #(
  parameter int M_COARSE = 4096,   // reference cycles a count, band and preset binary searches
  parameter int M_FINE = 32768,    // reference cycles a count, preset correction and KVCO
  parameter int BAND_MARGIN = 2,   // counts above the target that a band must reach at the window top
  parameter int SETTLE = 64,       // reference cycles after a code change before a count
  parameter int TIMEOUT = 256      // reference cycles without released before the preset moves
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       manual,
  input  logic [3:0] band_in,
  input  logic [7:0] preset_in,
  input  logic       alt_up,
  input  logic [3:0] gsel_in,
  input  logic       div_out,
  input  logic       released,
  output logic [3:0] b,
  output logic [7:0] p,
  output logic [3:0] g,
  output logic       preset_on,
  output logic       div_en,
  output logic       done
);
  localparam int COUNT_BITS = 16;
  localparam int KVCO_STEPS = 16;
  localparam logic [7:0] PRESET_TOP = 8'd255;

  // gsel + 1 = round(K / delta) with delta the count difference over KVCO_STEPS presets at M_FINE.
  // K = 828e6 / KVCO per count: 2.4 GHz / M_FINE per count over 16 steps of 0.44 VDD / 255 at 1.8 V.
  localparam int K_MILLI = 561790;

  function automatic logic [3:0] gsel_table(input logic signed [COUNT_BITS:0] delta);
    int n;
    n = 0;
    if (delta <= 0) return 4'd15;
    for (int k = 2; k <= 16; k++)
      if (delta <= (2 * K_MILLI) / ((2 * k - 1) * 1000)) n++;
    return n[3:0];
  endfunction

  function automatic logic [COUNT_BITS:0] distance(input logic [COUNT_BITS-1:0] value);
    return (value >= M_FINE) ? value - M_FINE : M_FINE - value;
  endfunction

  // divider edges counted in their own domain, Gray coded for the crossing
  logic [COUNT_BITS-1:0] div_count, div_gray;

  always_ff @(posedge div_out or negedge rst_n)
    if (!rst_n) begin
      div_count <= '0;
      div_gray <= '0;
    end else begin
      div_count <= div_count + 1'b1;
      div_gray <= (div_count + 1'b1) ^ ((div_count + 1'b1) >> 1);
    end

  // synchronise the Gray count onto the reference and decode it
  logic [COUNT_BITS-1:0] gray_meta, gray_sync, edges;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= div_gray;
      gray_sync <= gray_meta;
    end

  assign edges[COUNT_BITS-1] = gray_sync[COUNT_BITS-1];
  for (genvar i = 0; i < COUNT_BITS - 1; i++) begin : decode
    assign edges[i] = edges[i+1] ^ gray_sync[i];
  end

  // synchronise start and find its rising edge
  logic [2:0] start_sync;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) start_sync <= '0;
    else start_sync <= {start_sync[1:0], start};

  wire start_rise = start_sync[1] & ~start_sync[2];

  // sequence
  typedef enum logic [3:0] {
    S_BEGIN, S_SETTLE, S_GATE, S_DECIDE, S_WALK, S_POWER_DOWN, S_WAIT, S_DONE
  } state_t;
  typedef enum logic [2:0] {P_BAND, P_COARSE, P_CENTRE, P_SLOPE, P_LOW, P_HIGH} phase_t;

  state_t state;
  phase_t phase;
  logic [2:0] bit_index;
  logic [3:0] band_code, band_keep, gsel_code;
  logic [7:0] preset_code, preset_keep, coarse_code, low_code, alt_code;
  logic [COUNT_BITS-1:0] count, count_centre, count_low, edges_start;
  logic signed [23:0] predicted;
  logic signed [COUNT_BITS:0] slope;
  logic [15:0] timer;
  logic moved;

  wire fine = (phase != P_BAND) && (phase != P_COARSE);
  wire [COUNT_BITS-1:0] m_now = fine ? COUNT_BITS'(M_FINE) : COUNT_BITS'(M_COARSE);
  wire [7:0] slope_code = (coarse_code >= KVCO_STEPS) ? coarse_code - 8'(KVCO_STEPS)
                                                      : coarse_code + 8'(KVCO_STEPS);

  // decisions on the count just taken
  wire [3:0] band_kept = (count >= m_now + COUNT_BITS'(BAND_MARGIN)) ? band_code : band_keep;
  wire [7:0] preset_kept = (count <= m_now) ? preset_code : preset_keep;
  wire signed [COUNT_BITS:0] slope_now = (coarse_code >= KVCO_STEPS)
                                         ? $signed({1'b0, count_centre}) - $signed({1'b0, count})
                                         : $signed({1'b0, count}) - $signed({1'b0, count_centre});
  wire low_nearer = distance(count_low) <= distance(count);
  wire signed [23:0] step_up = predicted + 24'(slope);
  wire [7:0] manual_alt = alt_up ? ((preset_in == PRESET_TOP) ? preset_in - 8'd1 : preset_in + 8'd1)
                                 : ((preset_in == 8'd0) ? 8'd1 : preset_in - 8'd1);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state <= S_BEGIN;
      phase <= P_BAND;
      bit_index <= 3'd3;
      band_code <= '0;
      band_keep <= '0;
      gsel_code <= '0;
      preset_code <= PRESET_TOP;
      preset_keep <= '0;
      coarse_code <= '0;
      low_code <= '0;
      alt_code <= '0;
      count <= '0;
      count_centre <= '0;
      count_low <= '0;
      edges_start <= '0;
      predicted <= '0;
      slope <= '0;
      timer <= '0;
      moved <= 1'b0;
      preset_on <= 1'b1;
      div_en <= 1'b0;
      done <= 1'b0;
    end else if (start_rise) begin
      state <= S_BEGIN;
      preset_on <= 1'b1;
      done <= 1'b0;
      moved <= 1'b0;
    end else begin
      case (state)
        // start the band search from the MSB with the preset at the window's top
        S_BEGIN: begin
          moved <= 1'b0;
          timer <= '0;
          if (manual) begin
            div_en <= 1'b0;
            state <= S_POWER_DOWN;
          end else begin
            div_en <= 1'b1;
            phase <= P_BAND;
            bit_index <= 3'd3;
            band_keep <= '0;
            band_code <= 4'b1000;
            preset_code <= PRESET_TOP;
            timer <= 16'(SETTLE);
            state <= S_SETTLE;
          end
        end

        // let the tank and the preset settle after a code change
        S_SETTLE: begin
          if (timer <= 16'd1) begin
            edges_start <= edges;
            timer <= 16'(m_now);
            state <= S_GATE;
          end else timer <= timer - 16'd1;
        end

        // count divider edges over M reference cycles
        S_GATE: begin
          if (timer <= 16'd1) begin
            count <= edges - edges_start;
            state <= S_DECIDE;
          end else timer <= timer - 16'd1;
        end

        S_DECIDE: begin
          timer <= 16'(SETTLE);
          state <= S_SETTLE;
          case (phase)
            // keep the largest band code that reaches the target with a margin
            P_BAND: begin
              band_keep <= band_kept;
              if (bit_index == 3'd0) begin
                band_code <= band_kept;
                phase <= P_COARSE;
                bit_index <= 3'd7;
                preset_keep <= '0;
                preset_code <= 8'b1000_0000;
              end else begin
                bit_index <= bit_index - 3'd1;
                band_code <= band_kept | (4'd1 << (bit_index[1:0] - 2'd1));
              end
            end

            // keep the largest preset at or below the target, on short counts
            P_COARSE: begin
              preset_keep <= preset_kept;
              if (bit_index == 3'd0) begin
                coarse_code <= preset_kept;
                preset_code <= preset_kept;
                phase <= P_CENTRE;
              end else begin
                bit_index <= bit_index - 3'd1;
                preset_code <= preset_kept | (8'd1 << (bit_index - 3'd1));
              end
            end

            // count the binary search's preset on a long count
            P_CENTRE: begin
              count_centre <= count;
              predicted <= 24'(signed'({1'b0, count})) - 24'(M_FINE);
              preset_code <= slope_code;
              phase <= P_SLOPE;
            end

            // count 16 presets away for KVCO, then walk to the predicted bracket
            P_SLOPE: begin
              slope <= slope_now;
              gsel_code <= gsel_table(slope_now);
              predicted <= predicted * 24'sd16;
              low_code <= (coarse_code == PRESET_TOP) ? PRESET_TOP - 8'd1 : coarse_code;
              state <= S_WALK;
            end

            // keep the nearer of the two bracketing presets
            P_LOW: begin
              count_low <= count;
              preset_code <= low_code + 8'd1;
              phase <= P_HIGH;
            end

            P_HIGH: begin
              alt_code <= low_nearer ? low_code + 8'd1 : low_code;
              preset_code <= low_nearer ? low_code : low_code + 8'd1;
              div_en <= 1'b0;
              timer <= '0;
              state <= S_POWER_DOWN;
            end

            default: state <= S_BEGIN;
          endcase
        end

        // step one preset a cycle along the measured slope to the largest code predicted at or below the target
        S_WALK: begin
          if (slope > 0 && predicted > 0 && low_code > 8'd0) begin
            low_code <= low_code - 8'd1;
            predicted <= predicted - 24'(slope);
          end else if (slope > 0 && predicted <= 0 && step_up <= 0 && low_code < PRESET_TOP - 8'd1) begin
            low_code <= low_code + 8'd1;
            predicted <= step_up;
          end else begin
            preset_code <= low_code;
            phase <= P_LOW;
            timer <= 16'(SETTLE);
            state <= S_SETTLE;
          end
        end

        // one reference cycle with the divider off before the release request
        S_POWER_DOWN: begin
          div_en <= 1'b0;
          preset_on <= 1'b0;
          timer <= '0;
          state <= S_WAIT;
        end

        // wait for the guard; after a time-out move once to the other bracketing preset
        S_WAIT: begin
          if (released) begin
            done <= 1'b1;
            state <= S_DONE;
          end else if (timer == 16'(TIMEOUT - 1) && !moved) begin
            moved <= 1'b1;
            preset_code <= alt_code;
            timer <= '0;
          end else timer <= timer + 16'd1;
        end

        S_DONE: done <= 1'b1;

        default: state <= S_BEGIN;
      endcase
    end

  // the host's codes go straight to the circuit in manual mode
  assign b = manual ? band_in : band_code;
  assign g = manual ? gsel_in : gsel_code;
  assign p = manual ? (moved ? manual_alt : preset_in) : preset_code;
endmodule
