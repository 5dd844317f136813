// Heacal SAR controller
`timescale 1ns/1ps

module heacal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,
  input  logic [1:0] cal_avg,
  input  logic       comp1_p,
  input  logic       comp1_n,
  input  logic       comp2_out,
  input  logic [3:0] cal_sel,
  output logic       trk,
  output logic       trk_drv,
  output logic       hold,
  output logic       xrst,
  output logic       comp1_clk,
  output logic       comp2_clk,
  output logic       comp2_ooc,
  output logic       comp2_en,
  output logic [9:0] p_up,
  output logic [9:0] p_dn,
  output logic [9:0] n_up,
  output logic [9:0] n_dn,
  output logic [6:0] cal_p,
  output logic [6:0] cal_n,
  output logic [9:0] dout,
  output logic       dvalid,
  output logic       cal_done,
  output logic       cal_sat,
  output logic [9:0] cal_word
);

  typedef enum logic [1:0] {START, SETTLE, MEASURE, CONVERT} mode_t;

  localparam logic [6:0] CODE_MID = 7'd64;
  localparam logic [9:0] TERMINATION = 10'h200;

  // Reset synchronizer
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Calibration enable synchronizer
  // cal_en may change near reset release, so it is read only through two flops to keep mode,
  // comp2_en and trk_drv from taking different values of it.
  logic [1:0] cal_en_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cal_en_sync <= 2'b00;
    else        cal_en_sync <= {cal_en_sync[0], cal_en};

  // Sequencer state
  mode_t      mode;
  logic [3:0] step;
  logic [3:0] meas;
  logic       hold_rise;
  logic       trk_keep;
  logic       hold_keep;
  logic       comp1_gate;
  logic       comp2_gate;

  // Measurement decode
  logic [3:0] meas_cap;
  logic       meas_half;
  logic       meas_minus;
  logic [9:0] target_mask;
  logic [9:0] group_mask;

  assign meas_cap    = 4'd8 - {2'b00, meas[3:2]};
  assign meas_half   = meas[1];
  assign meas_minus  = meas[0];
  assign target_mask = 10'd1 << meas_cap;
  assign group_mask  = (target_mask - 10'd1) | TERMINATION;

  // Calibration rails and conversion drivers
  logic [9:0] rail_p_up, rail_p_dn, rail_n_up, rail_n_dn;
  logic [9:0] conv_p_up, conv_p_dn, conv_n_up, conv_n_dn;

  // Search and correction codes
  logic [6:0] code_p, code_n;
  logic signed [11:0] sum_p, sum_n;
  logic [9:0] decision;

  // Stored results, indexed P8, N8, P7, N7, P6, N6, P5, N5
  logic [7:0][7:0] difference;
  logic [7:0][9:0] error_term;

  // Repeats of each swap and its reverse: 1, 2, 4 or 8, read at calibration start
  logic [1:0]         avg_shift;
  logic [2:0]         repeat_count;
  logic [2:0]         repeat_last;
  logic signed [10:0] r_total;

  assign repeat_last = 3'((4'd1 << avg_shift) - 4'd1);

  // Difference and error term of the measurement that ends
  logic [6:0]         r_now;
  logic signed [10:0] total_now;
  logic signed [10:0] total_rounded;
  logic signed [7:0]  difference_now;
  logic signed [11:0] term_above;
  logic signed [11:0] term_now;

  assign r_now     = meas_half ? code_n : code_p;
  assign total_now = r_total - 11'(r_now);

  // Mean of the repeats, rounded half up like the error terms
  assign total_rounded  = avg_shift == 2'd0 ? total_now : total_now + (11'sd1 <<< (avg_shift - 2'd1));
  assign difference_now = 8'(total_rounded >>> avg_shift);

  // Sum the error terms already stored for this half, which are zero below the capacitor
  // being measured because they are cleared by reset and filled top down.
  assign term_above = 12'(signed'(error_term[{2'd0, meas_half}])) + 12'(signed'(error_term[{2'd1, meas_half}]))
                     + 12'(signed'(error_term[{2'd2, meas_half}])) + 12'(signed'(error_term[{2'd3, meas_half}]));

  // Round half up on the quarter-step grid, so an arithmetic shift is exact
  assign term_now = 12'(difference_now) - (term_above >>> 1);

  // Sequence on rising edges
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      mode        <= START;
      step        <= '0;
      meas        <= '0;
      avg_shift   <= '0;
      repeat_count <= '0;
      r_total     <= '0;
      trk_drv     <= 1'b0;
      hold_rise   <= 1'b1;
      xrst        <= 1'b1;
      comp2_ooc   <= 1'b0;
      comp2_en    <= 1'b0;
      rail_p_up   <= '0;
      rail_p_dn   <= '0;
      rail_n_up   <= '0;
      rail_n_dn   <= '0;
      difference  <= '0;
      error_term  <= '0;
      dout        <= '0;
      dvalid      <= 1'b0;
      cal_done    <= 1'b0;
      cal_sat     <= 1'b0;
    end else begin
      dvalid <= 1'b0;

      case (mode)
        START: begin
          step      <= '0;
          avg_shift <= cal_avg;
          if (cal_en_sync[1]) begin
            mode      <= SETTLE;
            comp2_en  <= 1'b1;
            comp2_ooc <= 1'b1;
          end else begin
            mode    <= CONVERT;
            trk_drv <= 1'b1;
          end
        end

        SETTLE: begin
          step <= step + 4'd1;
          if (step == 4'd7) begin
            mode <= MEASURE;
            step <= '0;
            meas <= '0;
          end
        end

        MEASURE: begin
          step <= step + 4'd1;
          case (step)
            4'd0: xrst <= 1'b0;

            // Set the starting rails while S1 and S2 still hold the top plates
            4'd1: begin
              if (meas_half) begin
                rail_n_up <= meas_minus ? group_mask : target_mask;
                rail_n_dn <= meas_minus ? target_mask : group_mask;
              end else begin
                rail_p_up <= meas_minus ? group_mask : target_mask;
                rail_p_dn <= meas_minus ? target_mask : group_mask;
              end
            end

            4'd4: comp2_ooc <= 1'b0;

            // Swap the rails
            4'd5: begin
              hold_rise <= 1'b0;
              rail_p_up <= rail_p_dn;
              rail_p_dn <= rail_p_up;
              rail_n_up <= rail_n_dn;
              rail_n_dn <= rail_n_up;
            end

            // Store the search result and return to rest
            4'd13: begin
              step      <= '0;
              hold_rise <= 1'b1;
              xrst      <= 1'b1;
              comp2_ooc <= 1'b1;
              rail_p_up <= '0;
              rail_p_dn <= '0;
              rail_n_up <= '0;
              rail_n_dn <= '0;
              if (r_now == 7'd0 || r_now == 7'd127) cal_sat <= 1'b1;
              if (!meas_minus) begin
                r_total <= r_total + 11'(r_now);
                meas    <= meas + 4'd1;
              end else if (repeat_count != repeat_last) begin
                r_total      <= total_now;
                repeat_count <= repeat_count + 3'd1;
                meas         <= meas - 4'd1;
              end else begin
                difference[meas[3:1]] <= difference_now;
                error_term[meas[3:1]] <= term_now[9:0];
                r_total               <= '0;
                repeat_count          <= '0;
                meas                  <= meas + 4'd1;
              end
              if (meas == 4'd15 && repeat_count == repeat_last) begin
                mode      <= CONVERT;
                trk_drv   <= 1'b1;
                comp2_ooc <= 1'b0;
                comp2_en  <= 1'b0;
                cal_done  <= 1'b1;
              end
            end

            default: ;
          endcase
        end

        CONVERT: begin
          step <= step + 4'd1;
          case (step)
            // Open S1, S2 and the X resets at the sampling instant
            4'd3: begin
              hold_rise <= 1'b0;
              xrst      <= 1'b0;
            end

            4'd4: trk_drv <= 1'b0;

            // Register the result and restart the frame
            4'd15: begin
              dout      <= decision;
              dvalid    <= 1'b1;
              trk_drv   <= 1'b1;
              hold_rise <= 1'b1;
              xrst      <= 1'b1;
            end

            default: ;
          endcase
        end

        default: mode <= START;
      endcase
    end
  end

  // Correction code of one half from its running error sum, rounded half up and clamped
  function automatic logic [6:0] correction(input logic signed [11:0] sum);
    logic signed [11:0] steps;
    steps = (12'sd4 - sum) >>> 3;
    if (steps > 12'sd63)       correction = 7'd127;
    else if (steps < -12'sd64) correction = 7'd0;
    else                       correction = 7'(steps + 12'sd64);
  endfunction

  // Conversion and search on falling edges
  logic [3:0]         bit_index;
  logic [1:0]         msb_index;
  logic signed [11:0] term_p, term_n;
  logic signed [11:0] sum_p_next, sum_n_next;
  logic [2:0]         search_bit;
  logic               keep;

  assign bit_index  = 4'd15 - step;
  assign msb_index  = 2'(step - 4'd6);
  assign term_p     = 12'(signed'(error_term[{msb_index, 1'b0}]));
  assign term_n     = 12'(signed'(error_term[{msb_index, 1'b1}]));
  assign sum_p_next = comp1_p ? sum_p + term_p : sum_p - term_p;
  assign sum_n_next = comp1_p ? sum_n - term_n : sum_n + term_n;
  assign search_bit = 3'(4'd13 - step);
  assign keep       = meas_half ? !comp2_out : comp2_out;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      // Clear trk_keep together with trk_drv, so that trk cannot pulse while they clear.
      trk_keep   <= 1'b0;
      hold_keep  <= 1'b1;
      comp1_gate <= 1'b0;
      comp2_gate <= 1'b0;
      conv_p_up  <= '0;
      conv_p_dn  <= '0;
      conv_n_up  <= '0;
      conv_n_dn  <= '0;
      code_p     <= CODE_MID;
      code_n     <= CODE_MID;
      sum_p      <= '0;
      sum_n      <= '0;
      decision   <= '0;
    end else begin
      trk_keep   <= !(mode == CONVERT && step == 4'd4);
      hold_keep  <= !(mode == MEASURE && step == 4'd5);
      comp1_gate <= mode == CONVERT && step >= 4'd5 && step <= 4'd14;
      comp2_gate <= mode == MEASURE && step >= 4'd6 && step <= 4'd12;

      if (xrst) begin
        conv_p_up <= '0;
        conv_p_dn <= '0;
        conv_n_up <= '0;
        conv_n_dn <= '0;
        code_p    <= CODE_MID;
        code_n    <= CODE_MID;
        sum_p     <= '0;
        sum_n     <= '0;
      end else if (mode == CONVERT && step >= 4'd6) begin
        decision[bit_index] <= comp1_p;

        // Switch the capacitor below the bit just decided
        if (bit_index != 4'd0) begin
          conv_p_up[bit_index - 4'd1] <= comp1_p;
          conv_p_dn[bit_index - 4'd1] <= !comp1_p;
          conv_n_up[bit_index - 4'd1] <= !comp1_p;
          conv_n_dn[bit_index - 4'd1] <= comp1_p;
        end

        // Correct for capacitors 8 to 5 as they switch
        if (step <= 4'd9) begin
          sum_p  <= sum_p_next;
          sum_n  <= sum_n_next;
          code_p <= correction(sum_p_next);
          code_n <= correction(sum_n_next);
        end
      end else if (mode == MEASURE && step >= 4'd7) begin
        if (meas_half) begin
          code_n[search_bit] <= keep;
          if (search_bit != 3'd0) code_n[search_bit - 3'd1] <= 1'b1;
        end else begin
          code_p[search_bit] <= keep;
          if (search_bit != 3'd0) code_p[search_bit - 3'd1] <= 1'b1;
        end
      end
    end
  end

  // Outputs that change on both edges are a rising-edge register gated by a falling-edge
  // one, and each gate changes only while the other input is steady, so none can glitch.
  assign trk  = trk_drv & trk_keep;
  assign hold = hold_rise & hold_keep;

  // Gate the comparator clocks through the clock-gate cell, so that the flow times the enables
  heacal_clock_gate comp1_gating (.clk(clk), .enable(comp1_gate), .gated(comp1_clk));
  heacal_clock_gate comp2_gating (.clk(clk), .enable(comp2_gate), .gated(comp2_clk));

  // Return drivers and codes to rest on the rising edge that raises xrst, because their
  // falling-edge registers are cleared only half a cycle later.
  assign p_up  = rail_p_up | (conv_p_up & {10{!xrst}});
  assign p_dn  = rail_p_dn | (conv_p_dn & {10{!xrst}});
  assign n_up  = rail_n_up | (conv_n_up & {10{!xrst}});
  assign n_dn  = rail_n_dn | (conv_n_dn & {10{!xrst}});
  assign cal_p = {code_p[6] | xrst, code_p[5:0] & {6{!xrst}}};
  assign cal_n = {code_n[6] | xrst, code_n[5:0] & {6{!xrst}}};

  // Read-back
  logic [7:0] difference_word;

  assign difference_word = difference[cal_sel[2:0]];
  assign cal_word        = cal_sel[3] ? error_term[cal_sel[2:0]] : {{2{difference_word[7]}}, difference_word};

endmodule
