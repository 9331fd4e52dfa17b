// Band-select logic
module band_select #(
  parameter int M_COARSE = 4096,   // reference cycles a count, band search and upper preset bits
  parameter int M_FINE = 32768,    // reference cycles a count, last two preset bits and KVCO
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
  // K = 360e6 / KVCO per count: 2.4 GHz / M_FINE per count over 16 steps of 0.44 VDD / 255 at 1.8 V.
  localparam int K_MILLI = 244260;

  function automatic logic [3:0] gsel_table(input logic signed [COUNT_BITS:0] delta);
    int n;
    n = 0;
    if (delta <= 0) return 4'd15;
    for (int k = 2; k <= 16; k++)
      if (delta <= (2 * K_MILLI) / ((2 * k - 1) * 1000)) n++;
    return n[3:0];
  endfunction

  function automatic logic [COUNT_BITS:0] distance(input logic [COUNT_BITS-1:0] count);
    return (count >= M_FINE) ? count - M_FINE : M_FINE - count;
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

  always_comb begin
    edges[COUNT_BITS-1] = gray_sync[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--) edges[i] = edges[i+1] ^ gray_sync[i];
  end

  // synchronise start and find its rising edge
  logic [2:0] start_sync;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) start_sync <= '0;
    else start_sync <= {start_sync[1:0], start};

  wire start_rise = start_sync[1] & ~start_sync[2];

  // sequence
  typedef enum logic [3:0] {
    S_BEGIN, S_SETTLE, S_GATE, S_DECIDE, S_POWER_DOWN, S_WAIT, S_DONE
  } state_t;
  typedef enum logic [1:0] {P_BAND, P_PRESET, P_OTHER, P_KVCO} phase_t;

  state_t state;
  phase_t phase;
  logic [2:0] bit_index;
  logic [3:0] band_code, band_keep;
  logic [7:0] preset_code, preset_keep, trial_last, final_code, alt_code;
  logic [3:0] gsel_code;
  logic [COUNT_BITS-1:0] count, count_trial, count_other, edges_start;
  logic [15:0] timer;
  logic [COUNT_BITS-1:0] gate_length;
  logic moved;

  wire fine = (phase != P_BAND) && !(phase == P_PRESET && bit_index >= 3'd2);
  wire [COUNT_BITS-1:0] m_now = fine ? COUNT_BITS'(M_FINE) : COUNT_BITS'(M_COARSE);

  // decisions on the count just taken
  wire [3:0] band_kept = (count >= gate_length) ? band_code : band_keep;
  wire preset_below = (count <= gate_length);
  wire [7:0] preset_kept = preset_below ? preset_code : preset_keep;
  wire trial_nearer = (distance(count_trial) == distance(count)) ? (trial_last < preset_code)
                                                                 : (distance(count_trial) < distance(count));
  wire [7:0] nearer_code = trial_nearer ? trial_last : preset_code;
  wire [COUNT_BITS-1:0] count_final = (final_code == trial_last) ? count_trial : count_other;
  wire signed [COUNT_BITS:0] delta = (final_code >= KVCO_STEPS)
                                     ? $signed({1'b0, count_final}) - $signed({1'b0, count})
                                     : $signed({1'b0, count}) - $signed({1'b0, count_final});
  wire [7:0] manual_alt = alt_up ? ((preset_in == PRESET_TOP) ? preset_in - 8'd1 : preset_in + 8'd1)
                                 : ((preset_in == 8'd0) ? 8'd1 : preset_in - 8'd1);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state <= S_BEGIN;
      phase <= P_BAND;
      bit_index <= 3'd3;
      band_code <= '0;
      band_keep <= '0;
      preset_code <= PRESET_TOP;
      preset_keep <= '0;
      trial_last <= '0;
      final_code <= '0;
      alt_code <= '0;
      gsel_code <= '0;
      count <= '0;
      count_trial <= '0;
      count_other <= '0;
      edges_start <= '0;
      timer <= '0;
      gate_length <= '0;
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
            gate_length <= m_now;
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
            // keep the largest band code that still reaches the target
            P_BAND: begin
              band_keep <= band_kept;
              if (bit_index == 3'd0) begin
                band_code <= band_kept;
                phase <= P_PRESET;
                bit_index <= 3'd7;
                preset_keep <= '0;
                preset_code <= 8'b1000_0000;
              end else begin
                bit_index <= bit_index - 3'd1;
                band_code <= band_kept | (4'd1 << (bit_index[1:0] - 2'd1));
              end
            end

            // keep the largest preset at or below the target
            P_PRESET: begin
              preset_keep <= preset_kept;
              if (bit_index == 3'd0) begin
                count_trial <= count;
                trial_last <= preset_code;
                if (!preset_below) preset_code <= preset_code - 8'd1;
                else if (preset_code == PRESET_TOP) preset_code <= PRESET_TOP - 8'd1;
                else preset_code <= preset_code + 8'd1;
                phase <= P_OTHER;
              end else begin
                bit_index <= bit_index - 3'd1;
                preset_code <= preset_kept | (8'd1 << (bit_index - 3'd1));
              end
            end

            // keep the nearer of the two bracketing presets, then count 16 steps away for KVCO
            P_OTHER: begin
              count_other <= count;
              final_code <= nearer_code;
              alt_code <= trial_nearer ? preset_code : trial_last;
              preset_code <= (nearer_code >= KVCO_STEPS) ? nearer_code - 8'(KVCO_STEPS)
                                                         : nearer_code + 8'(KVCO_STEPS);
              phase <= P_KVCO;
            end

            // turn the count difference into a gm setting and freeze the preset
            P_KVCO: begin
              gsel_code <= gsel_table(delta);
              preset_code <= final_code;
              div_en <= 1'b0;
              timer <= '0;
              state <= S_POWER_DOWN;
            end
          endcase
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
