// Heacal controller testbench
`timescale 1ns/1ps

module tb_heacal_ctrl;

  // Converter constants
  localparam real VREF        = 1.0;
  localparam real VCM         = 0.5;
  localparam real LSB         = 2.0 / 1024.0;
  localparam real CAL_STEP    = 0.125;
  localparam real PARASITIC   = 83.0;
  localparam int  MAX_REPORTS = 40;

  // Ramp for DNL, in LSB
  localparam real RAMP_START       = -514.0;
  localparam real RAMP_STOP        = 514.0;
  localparam real FINE_INCREMENT   = 0.0625;
  localparam real COARSE_INCREMENT = 0.25;
  localparam real DNL_LIMIT        = 0.25;

  localparam int R_RESET = 0, R_SETTLE = 1, R_MEASURE = 2, R_CONVERT = 3;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cal_en = 1'b0;
  logic [1:0] cal_avg = 2'd0;
  logic       comp1_p = 1'b0;
  logic       comp1_n = 1'b1;
  logic       comp2_out = 1'b0;
  logic [3:0] cal_sel = 4'd0;

  wire       trk, trk_drv, hold, xrst, comp1_clk, comp2_clk, comp2_ooc, comp2_en;
  wire [9:0] p_up, p_dn, n_up, n_dn;
  wire [6:0] cal_p, cal_n;
  wire [9:0] dout;
  wire       dvalid, cal_done, cal_sat;
  wire [9:0] cal_word;

  heacal_ctrl dut (
    .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .cal_avg(cal_avg),
    .comp1_p(comp1_p), .comp1_n(comp1_n), .comp2_out(comp2_out), .cal_sel(cal_sel),
    .trk(trk), .trk_drv(trk_drv), .hold(hold), .xrst(xrst),
    .comp1_clk(comp1_clk), .comp2_clk(comp2_clk), .comp2_ooc(comp2_ooc), .comp2_en(comp2_en),
    .p_up(p_up), .p_dn(p_dn), .n_up(n_up), .n_dn(n_dn),
    .cal_p(cal_p), .cal_n(cal_n),
    .dout(dout), .dvalid(dvalid), .cal_done(cal_done), .cal_sat(cal_sat), .cal_word(cal_word)
  );

  always #62.5 clk = !clk;

  int  failures = 0;
  bit  checking = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= MAX_REPORTS) $display("[tb] FAIL at %0d ns: %s", $time, message);
    if (failures == MAX_REPORTS) $display("[tb] further failures are counted only");
  endtask

  // Behavioural converter

  // Capacitances in unit capacitors, driver index i of half h (0 = P, 1 = N) at 10*h + i
  real cap [0:19];
  real pattern [0:19];
  real lower_spread [0:19];
  real ctot [0:1];
  real injection [0:1];
  real offset1, offset2;
  real comp2_noise = 0.0;
  integer noise_seed = 11;
  real vin;

  // Capacitance switched by a pattern of drivers, from two tables of 32 entries per half,
  // because a loop over the drivers makes the ramps several times slower in Icarus
  real weight_low [0:63];
  real weight_high [0:63];
  real snap_charge [0:1];
  int  snap_code [0:1];

  function real weight(input integer h, input logic [9:0] drivers);
    weight = weight_low[32*h + drivers[4:0]] + weight_high[32*h + drivers[9:5]];
  endfunction

  // Sum of capacitance times bottom-plate voltage of one half
  function real charge(input integer h);
    logic [9:0] up, dn;
    up = h ? n_up : p_up;
    dn = h ? n_dn : p_dn;
    charge = VREF * weight(h, up)
           + (trk_drv ? VCM + (h ? -0.5 : 0.5) * vin * LSB : VCM) * weight(h, ~(up | dn));
  endfunction

  function integer code_of(input integer h);
    code_of = h ? cal_n : cal_p;
  endfunction

  // Top plate from charge conservation since S1 and S2 opened. One calibration step moves
  // an eighth of a unit capacitor by 1 V.
  function real top(input integer h);
    if (hold) top = VCM;
    else top = VCM + injection[h]
               + (charge(h) - snap_charge[h] + CAL_STEP * (code_of(h) - snap_code[h])) / ctot[h];
  endfunction

  // Take the charge snapshot when S1 and S2 open
  always @(negedge hold) begin
    for (int h = 0; h < 2; h++) begin
      snap_charge[h] = charge(h);
      snap_code[h] = code_of(h);
    end
  end

  // Comparators resolve 5 ns after their clock and latch the result
  real comp1_input, comp2_input;

  always @(posedge comp1_clk) begin
    comp1_input = top(1) - top(0) + offset1;
    comp1_p <= #5 comp1_input > 0.0;
    comp1_n <= #5 !(comp1_input > 0.0);
  end

  always @(posedge comp2_clk) begin
    comp2_input = top(1) - top(0) + offset2;
    if (comp2_noise > 0.0) comp2_input = comp2_input + comp2_noise * $dist_normal(noise_seed, 0, 100000) / 1.0e5;
    comp2_out <= #5 comp2_input > 0.0;
  end

  // Residual of capacitor i against its lower group, and its error against its ideal share,
  // both in calibration steps for a 1 V swing
  function automatic real residual_exact(input int h, input int i);
    real lower;
    lower = cap[10*h + 9];
    for (int j = 0; j < i; j++) lower = lower + cap[10*h + j];
    return (cap[10*h + i] - lower) / CAL_STEP;
  endfunction

  function automatic real error_exact(input int h, input int i);
    real total;
    total = 0.0;
    for (int j = 0; j < 10; j++) total = total + cap[10*h + j];
    return (cap[10*h + i] - total * (2.0 ** i) / 512.0) / CAL_STEP;
  endfunction

  task automatic set_capacitors(input real scale, input bit spread);
    for (int h = 0; h < 2; h++) begin
      ctot[h] = PARASITIC;
      for (int i = 0; i < 10; i++) begin
        cap[10*h + i] = (i == 9 ? 1.0 : 2.0 ** i) + scale * pattern[10*h + i]
                        + (spread ? lower_spread[10*h + i] : 0.0);
        ctot[h] = ctot[h] + cap[10*h + i];
      end
      for (int pattern_bits = 0; pattern_bits < 32; pattern_bits++) begin
        weight_low[32*h + pattern_bits] = 0.0;
        weight_high[32*h + pattern_bits] = 0.0;
        for (int i = 0; i < 5; i++) begin
          if (pattern_bits[i]) begin
            weight_low[32*h + pattern_bits] = weight_low[32*h + pattern_bits] + cap[10*h + i];
            weight_high[32*h + pattern_bits] = weight_high[32*h + pattern_bits] + cap[10*h + 5 + i];
          end
        end
      end
    end
  endtask

  // Scale the MSB pattern so that the P half's MSB residual is target steps
  task automatic set_residual(input real target);
    real base, unit;
    set_capacitors(0.0, 1);
    base = residual_exact(0, 8);
    set_capacitors(1.0, 1);
    unit = residual_exact(0, 8) - base;
    set_capacitors((target - base) / unit, 1);
  endtask

  // Reference sequence

  int         ref_mode = R_RESET;
  int         ref_sync = 0;
  int         ref_step = 0;
  int         ref_meas = 0;
  logic [9:0] exp_p_up, exp_p_dn, exp_n_up, exp_n_dn;
  int         exp_code [0:1];
  int         exp_sum [0:1];
  logic [9:0] exp_decision, exp_dout;
  logic       exp_dvalid, exp_cal_done, exp_cal_sat;
  int         exp_total;
  int         ref_avg = 0;
  int         ref_repeat = 0;
  bit         ref_back = 0;
  logic       ref_cal_en = 0;
  int         exp_diff [0:7];
  int         exp_term [0:7];
  int         comp1_rises, comp2_rises;
  event       frame_start;

  task automatic rest_frame();
    exp_p_up = '0;
    exp_p_dn = '0;
    exp_n_up = '0;
    exp_n_dn = '0;
    exp_code[0] = 64;
    exp_code[1] = 64;
    exp_sum[0] = 0;
    exp_sum[1] = 0;
  endtask

  task automatic reset_reference();
    ref_mode = R_RESET;
    ref_sync = 0;
    ref_step = 0;
    ref_meas = 0;
    rest_frame();
    exp_decision = '0;
    exp_dout = '0;
    exp_dvalid = 0;
    exp_cal_done = 0;
    exp_cal_sat = 0;
    exp_total = 0;
    ref_repeat = 0;
    ref_back = 0;
    for (int k = 0; k < 8; k++) begin
      exp_diff[k] = 0;
      exp_term[k] = 0;
    end
  endtask

  always @(negedge rst_n) reset_reference();

  // Hold the comparator clocks' state over a reset asserted while clk is high, because the
  // clock gates keep their latched enable until clk falls
  logic held_comp1 = 1'b0, held_comp2 = 1'b0;

  always @(negedge rst_n) begin
    held_comp1 = clk && comp1_clk;
    held_comp2 = clk && comp2_clk;
  end

  always @(negedge clk) begin
    held_comp1 = 1'b0;
    held_comp2 = 1'b0;
  end

  // Store one search result, with the error term rounded in real arithmetic
  task automatic finish_measurement();
    int h, index, r, above;
    h = (ref_meas >> 1) & 1;
    index = ref_meas >> 1;
    r = exp_code[h];
    if (r == 0 || r == 127) exp_cal_sat = 1;
    if (comp2_rises != 7) fail($sformatf("measurement %0d had %0d comp2_clk pulses", ref_meas, comp2_rises));
    ref_back = 0;
    if (ref_meas[0] == 0) begin
      exp_total = exp_total + r;
    end else if (ref_repeat != (1 << ref_avg) - 1) begin
      exp_total = exp_total - r;
      ref_repeat++;
      ref_back = 1;
    end else begin
      exp_total = exp_total - r;
      exp_diff[index] = int'($floor(exp_total / real'(1 << ref_avg) + 0.5));
      above = 0;
      for (int k = 0; k < 4; k++) above = above + exp_term[2*k + h];
      exp_term[index] = int'($floor(exp_diff[index] - above / 2.0 + 0.5));
      exp_total = 0;
      ref_repeat = 0;
    end
  endtask

  task automatic reference_rise();
    exp_dvalid = 0;
    case (ref_mode)
      R_RESET: begin
        if (rst_n === 1'b1) begin
          ref_sync++;
          // cal_en counts as sampled on the first edge after release, through two flops
          if (ref_sync == 1) ref_cal_en = cal_en;
          if (ref_sync == 3) begin
            ref_step = 0;
            ref_avg = cal_avg;
            ref_mode = ref_cal_en ? R_SETTLE : R_CONVERT;
            comp1_rises = 0;
          end
        end
      end

      R_SETTLE: begin
        ref_step++;
        if (ref_step == 8) begin
          ref_mode = R_MEASURE;
          ref_step = 0;
          ref_meas = 0;
          comp2_rises = 0;
        end
      end

      R_MEASURE: begin
        if (ref_step == 13) begin
          finish_measurement();
          rest_frame();
          ref_step = 0;
          comp2_rises = 0;
          if (ref_back) begin
            ref_meas--;
          end else if (ref_meas == 15) begin
            ref_mode = R_CONVERT;
            exp_cal_done = 1;
            comp1_rises = 0;
          end else begin
            ref_meas++;
          end
        end else begin
          ref_step++;
        end
      end

      R_CONVERT: begin
        if (ref_step == 15) begin
          ref_step = 0;
          exp_dout = exp_decision;
          exp_dvalid = 1;
          rest_frame();
          if (comp1_rises != 10) fail($sformatf("frame had %0d comp1_clk pulses", comp1_rises));
          comp1_rises = 0;
        end else begin
          ref_step++;
        end
      end
    endcase
  endtask

  function automatic int correction(input int sum);
    int steps;
    steps = int'($floor(-sum / 8.0 + 0.5));
    if (steps > 63) steps = 63;
    if (steps < -64) steps = -64;
    return 64 + steps;
  endfunction

  task automatic reference_fall();
    int h, b, j, k, code;
    logic d;
    case (ref_mode)
      R_MEASURE: begin
        if (ref_step >= 7) begin
          h = (ref_meas >> 1) & 1;
          b = 13 - ref_step;
          code = exp_code[h];
          code[b] = h ? !comp2_out : comp2_out;
          if (b > 0) code[b - 1] = 1;
          exp_code[h] = code;
        end
      end

      R_CONVERT: begin
        if (ref_step >= 6) begin
          j = 15 - ref_step;
          d = comp1_p;
          exp_decision[j] = d;
          if (j >= 1) begin
            exp_p_up[j - 1] = d;
            exp_p_dn[j - 1] = !d;
            exp_n_up[j - 1] = !d;
            exp_n_dn[j - 1] = d;
          end
          if (ref_step <= 9) begin
            k = ref_step - 6;
            exp_sum[0] = exp_sum[0] + (d ? exp_term[2*k] : -exp_term[2*k]);
            exp_sum[1] = exp_sum[1] + (d ? -exp_term[2*k + 1] : exp_term[2*k + 1]);
            exp_code[0] = correction(exp_sum[0]);
            exp_code[1] = correction(exp_sum[1]);
          end
        end
      end

      default: ;
    endcase
  endtask

  // Output checks

  task automatic expect_bit(input string name, input logic got, input logic want);
    if (got !== want) fail($sformatf("%s = %b, expected %b (mode %0d, meas %0d, step %0d, clk %b)",
                                     name, got, want, ref_mode, ref_meas, ref_step, clk));
  endtask

  task automatic expect_word(input string name, input logic [9:0] got, input logic [9:0] want);
    if (got !== want) fail($sformatf("%s = %b, expected %b (mode %0d, meas %0d, step %0d, clk %b)",
                                     name, got, want, ref_mode, ref_meas, ref_step, clk));
  endtask

  task check_known();
    if (^{trk, trk_drv, hold, xrst, comp1_clk, comp2_clk, comp2_ooc, comp2_en, p_up, p_dn, n_up,
          n_dn, cal_p, cal_n, dout, dvalid, cal_done, cal_sat, cal_word} === 1'bx)
      fail("an output is X or Z");
  endtask

  // Expected outputs, computed in static storage because automatic storage is slow in Icarus
  logic       late, e_trk, e_trk_drv, e_hold, e_xrst, e_comp1_clk, e_comp2_clk, e_ooc, e_en;
  logic       e_minus;
  logic [9:0] e_p_up, e_p_dn, e_n_up, e_n_dn, e_target, e_group, e_up, e_dn, e_word;
  integer     e_half, e_capacitor, e_cal_p, e_cal_n;

  task expect_outputs();
    late = !clk;
    e_trk = 0;
    e_trk_drv = 0;
    e_hold = 1;
    e_xrst = 1;
    e_comp1_clk = held_comp1;
    e_comp2_clk = held_comp2;
    e_ooc = 0;
    e_en = 0;
    e_p_up = '0;
    e_p_dn = '0;
    e_n_up = '0;
    e_n_dn = '0;
    e_cal_p = 64;
    e_cal_n = 64;

    case (ref_mode)
      R_SETTLE: begin
        e_en = 1;
        e_ooc = 1;
      end

      R_MEASURE: begin
        e_half = (ref_meas >> 1) & 1;
        e_minus = ref_meas[0];
        e_capacitor = 8 - (ref_meas >> 2);
        e_hold = ref_step < 5 || (ref_step == 5 && !late);
        e_xrst = ref_step == 0;
        e_ooc = ref_step < 5;
        e_en = 1;
        e_comp2_clk = ref_step >= 7 && !late;
        if (ref_step >= 2) begin
          e_target = 10'd1 << e_capacitor;
          e_group = (e_target - 10'd1) | 10'h200;
          e_up = ((ref_step < 6) ^ e_minus) ? e_target : e_group;
          e_dn = ((ref_step < 6) ^ e_minus) ? e_group : e_target;
          if (e_half) begin
            e_n_up = e_up;
            e_n_dn = e_dn;
          end else begin
            e_p_up = e_up;
            e_p_dn = e_dn;
          end
        end
        e_cal_p = exp_code[0];
        e_cal_n = exp_code[1];
      end

      R_CONVERT: begin
        e_trk = ref_step <= 3 || (ref_step == 4 && !late);
        e_trk_drv = ref_step <= 4;
        e_hold = ref_step <= 3;
        e_xrst = ref_step <= 3;
        e_comp1_clk = ref_step >= 6 && !late;
        e_p_up = exp_p_up;
        e_p_dn = exp_p_dn;
        e_n_up = exp_n_up;
        e_n_dn = exp_n_dn;
        e_cal_p = exp_code[0];
        e_cal_n = exp_code[1];
      end

      default: ;
    endcase

    e_word = cal_sel[3] ? 10'(exp_term[cal_sel[2:0]]) : 10'(exp_diff[cal_sel[2:0]]);
  endtask

  task check_outputs();
    expect_outputs();
    if ({trk, trk_drv, hold, xrst, comp1_clk, comp2_clk, comp2_ooc, comp2_en, p_up, p_dn, n_up, n_dn,
         cal_p, cal_n, dout, dvalid, cal_done, cal_sat, cal_word}
        !== {e_trk, e_trk_drv, e_hold, e_xrst, e_comp1_clk, e_comp2_clk, e_ooc, e_en, e_p_up, e_p_dn,
             e_n_up, e_n_dn, 7'(e_cal_p), 7'(e_cal_n), exp_dout, exp_dvalid, exp_cal_done, exp_cal_sat,
             e_word}) begin
      expect_bit("trk", trk, e_trk);
      expect_bit("trk_drv", trk_drv, e_trk_drv);
      expect_bit("hold", hold, e_hold);
      expect_bit("xrst", xrst, e_xrst);
      expect_bit("comp1_clk", comp1_clk, e_comp1_clk);
      expect_bit("comp2_clk", comp2_clk, e_comp2_clk);
      expect_bit("comp2_ooc", comp2_ooc, e_ooc);
      expect_bit("comp2_en", comp2_en, e_en);
      expect_word("p_up", p_up, e_p_up);
      expect_word("p_dn", p_dn, e_p_dn);
      expect_word("n_up", n_up, e_n_up);
      expect_word("n_dn", n_dn, e_n_dn);
      expect_word("cal_p", {3'b000, cal_p}, 10'(e_cal_p));
      expect_word("cal_n", {3'b000, cal_n}, 10'(e_cal_n));
      expect_word("dout", dout, exp_dout);
      expect_bit("dvalid", dvalid, exp_dvalid);
      expect_bit("cal_done", cal_done, exp_cal_done);
      expect_bit("cal_sat", cal_sat, exp_cal_sat);
      expect_word("cal_word", cal_word, e_word);
    end
    if ((p_up & p_dn) !== '0 || (n_up & n_dn) !== '0) fail("up and dn of one index are both high");
    check_known();
  endtask

  // Check 2 ns after every clock edge. Every output is registered or gated by clk, apart from
  // cal_word, which check_results reads on its own.
  always @(posedge clk) begin
    reference_rise();
    #2;
    if (checking) check_outputs();
    if (ref_mode == R_CONVERT && ref_step == 0) -> frame_start;
  end

  always @(negedge clk) begin
    reference_fall();
    #2;
    if (checking) check_outputs();
  end

  // Comparator clocks must follow clk exactly, with no pulse of their own. Only the assertion
  // of reset may cut a pulse short.
  always @(posedge comp1_clk) begin
    comp1_rises++;
    if (checking && clk !== 1'b1) fail("comp1_clk rose while clk was low");
  end

  always @(negedge comp1_clk)
    if (checking && rst_n === 1'b1 && clk !== 1'b0) fail("comp1_clk fell while clk was high");

  always @(posedge comp2_clk) begin
    comp2_rises++;
    if (checking && clk !== 1'b1) fail("comp2_clk rose while clk was low");
  end

  always @(negedge comp2_clk)
    if (checking && rst_n === 1'b1 && clk !== 1'b0) fail("comp2_clk fell while clk was high");

  // trk must never rise while reset is asserted
  always @(posedge trk)
    if (checking && rst_n !== 1'b1) fail("trk rose while reset was asserted");

  // Test steps

  // Assert reset 20 ns after a rising edge and release it 30 ns after one
  task automatic restart(input logic calibrate);
    @(posedge clk);
    #20 rst_n = 1'b0;
    cal_en = calibrate;
    repeat (3) @(posedge clk);
    #30 rst_n = 1'b1;
  endtask

  task automatic wait_converting();
    wait (ref_mode == R_CONVERT);
    @(frame_start);
  endtask

  function automatic real error_tolerance(input int position);
    real sum, bound;
    sum = 0.0;
    bound = 0.25;
    for (int k = 1; k <= position; k++) begin
      sum = sum + bound;
      bound = (0.5 + sum) / 2.0 + 0.125;
    end
    return bound;
  endfunction

  // Read every stored entry through cal_sel and check it against the model
  task automatic check_results(input string name, input bit in_range);
    int         d, e;
    real        r_exact, e_true, tolerance;
    string      label;
    @(posedge clk);
    #10;
    for (int index = 0; index < 8; index++) begin
      cal_sel = 4'(index);
      #1 d = int'($signed(cal_word));
      cal_sel = 4'(8 + index);
      #1 e = int'($signed(cal_word));
      label = $sformatf("%s%0d", index[0] ? "N" : "P", 8 - index / 2);
      r_exact = residual_exact(index & 1, 8 - index / 2);
      e_true = error_exact(index & 1, 8 - index / 2);
      $display("[tb] %s %s: D = %4d (model R = %7.2f steps), e = %6.2f steps (model %7.2f)",
               name, label, d, r_exact, e / 4.0, e_true);
      if (d != exp_diff[index]) fail($sformatf("%s D = %0d, expected %0d", label, d, exp_diff[index]));
      if (e != exp_term[index]) fail($sformatf("%s e = %0d, expected %0d", label, e, exp_term[index]));
      if (in_range) begin
        // Each search resolves to one step, so D/2 is within half a step of R. The top-down
        // division passes that error on, with a rounding of 1/8 step per stored term.
        tolerance = error_tolerance(index / 2);
        if (d / 2.0 - r_exact >= 0.5 || d / 2.0 - r_exact <= -0.5)
          fail($sformatf("%s R = %0.1f differs from the model's %0.2f", label, d / 2.0, r_exact));
        if (e / 4.0 - e_true > tolerance + 1e-9 || e / 4.0 - e_true < -tolerance - 1e-9)
          fail($sformatf("%s e = %0.2f differs from the model's %0.2f by more than %0.3f",
                         label, e / 4.0, e_true, tolerance));
      end
    end
    cal_sel = 4'd0;
  endtask

  // Convert a slow ramp and return the worst DNL of codes 1 to 1022. A code's width is known
  // to one increment, so the DNL is known to one increment as well.
  task automatic run_ramp(input real increment, output real worst, output int worst_code,
                          output int missing);
    int  counts [0:1023];
    int  points, total;
    real average, dnl;
    for (int code = 0; code < 1024; code++) counts[code] = 0;
    points = int'((RAMP_STOP - RAMP_START) / increment) + 1;
    @(frame_start);
    vin = RAMP_START;
    for (int k = 1; k <= points; k++) begin
      @(frame_start);
      if (dvalid !== 1'b1) fail("dvalid low at a frame start");
      counts[dout]++;
      if (k < points) vin = RAMP_START + k * increment;
    end
    total = 0;
    for (int code = 1; code < 1023; code++) total = total + counts[code];
    average = total / 1022.0;
    worst = 0.0;
    worst_code = 0;
    missing = 0;
    for (int code = 1; code < 1023; code++) begin
      dnl = counts[code] / average - 1.0;
      if (counts[code] == 0) missing++;
      if (dnl > worst || -dnl > worst) begin
        worst = dnl < 0.0 ? -dnl : dnl;
        worst_code = code;
      end
    end
  endtask

  // Convert DC inputs with ideal capacitors, where the code is known exactly
  task automatic check_dc(input real x);
    int want;
    want = int'($floor(x + (offset1 + injection[1] - injection[0]) * ctot[0] + 512.0));
    if (want < 0) want = 0;
    if (want > 1023) want = 1023;
    @(frame_start);
    vin = x;
    @(frame_start);
    $display("[tb] ideal, uncalibrated: input %8.3f LSB gives code %4d, expected %4d", x, dout, want);
    if (dout !== 10'(want)) fail($sformatf("input %0.3f LSB gave code %0d, expected %0d", x, dout, want));
  endtask

  task automatic run_set(input string name, input real target);
    real worst_cal, worst_raw;
    int  code_cal, code_raw, missing_cal, missing_raw;

    set_residual(target);
    $display("[tb] set %s: P MSB residual %0.2f steps (%0.2f LSB), N MSB residual %0.2f steps",
             name, residual_exact(0, 8), residual_exact(0, 8) / 8.0, residual_exact(1, 8));
    restart(1);
    wait_converting();
    $display("[tb] set %s: calibration done at %0d ns, cal_sat = %b", name, $time, cal_sat);
    check_results(name, 1);
    if (cal_sat !== 1'b0) fail($sformatf("set %s: cal_sat rose for a residual within range", name));
    run_ramp(FINE_INCREMENT, worst_cal, code_cal, missing_cal);
    $display("[tb] set %s: calibrated DNL worst %0.3f LSB at code %0d, %0d missing codes",
             name, worst_cal, code_cal, missing_cal);
    if (worst_cal >= DNL_LIMIT) fail($sformatf("set %s: calibrated DNL %0.3f LSB", name, worst_cal));

    restart(0);
    wait_converting();
    run_ramp(COARSE_INCREMENT, worst_raw, code_raw, missing_raw);
    $display("[tb] set %s: uncalibrated DNL worst %0.3f LSB at code %0d, %0d missing codes",
             name, worst_raw, code_raw, missing_raw);
    if (worst_raw < DNL_LIMIT) fail($sformatf("set %s: uncalibrated DNL only %0.3f LSB", name, worst_raw));
    if (cal_done !== 1'b0) fail("cal_done high with calibration skipped");
  endtask

  // Save and compare the stored results of two calibrations
  int saved_diff [0:7];
  int saved_term [0:7];

  task automatic save_results();
    for (int k = 0; k < 8; k++) begin
      saved_diff[k] = exp_diff[k];
      saved_term[k] = exp_term[k];
    end
  endtask

  // Read every stored difference through cal_sel into read_back, checked against the reference
  int read_back [0:7];
  int noiseless [0:7];

  task automatic read_differences();
    @(posedge clk);
    #10;
    for (int index = 0; index < 8; index++) begin
      cal_sel = 4'(index);
      #1 read_back[index] = int'($signed(cal_word));
      if (read_back[index] != exp_diff[index])
        fail($sformatf("entry %0d D = %0d, expected %0d", index, read_back[index], exp_diff[index]));
    end
    cal_sel = 4'd0;
  endtask

  // Spread of R = D/2 about its noiseless value over repeated calibrations with a noisy Comp2
  localparam int  NOISE_RUNS = 24;
  localparam real NOISE_V    = 2.0e-3;

  task automatic averaged_spread(input int setting, output real spread);
    real deviation, sum, sum_squares;
    int  count;
    sum = 0.0;
    sum_squares = 0.0;
    count = 0;
    cal_avg = 2'(setting);
    comp2_noise = NOISE_V;
    for (int run = 0; run < NOISE_RUNS; run++) begin
      restart(1);
      wait_converting();
      if (cal_sat !== 1'b0) fail($sformatf("cal_avg %0d: cal_sat rose with a noisy Comp2", setting));
      read_differences();
      for (int index = 0; index < 8; index++) begin
        deviation = (read_back[index] - noiseless[index]) / 2.0;
        sum = sum + deviation;
        sum_squares = sum_squares + deviation * deviation;
        count++;
      end
    end
    spread = $sqrt(sum_squares / count - (sum / count) * (sum / count));
    comp2_noise = 0.0;
    cal_avg = 2'd0;
  endtask

  task automatic compare_results(input string name);
    for (int k = 0; k < 8; k++)
      if (saved_diff[k] != exp_diff[k] || saved_term[k] != exp_term[k])
        fail($sformatf("%s: entry %0d differs from the undisturbed calibration", name, k));
  endtask

  // Sequence

  // Deviation pattern of capacitors 8 to 5, in unit capacitors per unit of scale. Each half's
  // pattern sums to zero, because a change of the array total would show as a gain error of
  // the uncalibrated lower capacitors, which no error term of capacitors 8 to 5 removes.
  task automatic restore_pattern();
    for (int k = 0; k < 20; k++) pattern[k] = 0.0;
    pattern[8] = 1.00;
    pattern[7] = -0.45;
    pattern[6] = -0.35;
    pattern[5] = -0.20;
    pattern[18] = 0.75;
    pattern[17] = -0.40;
    pattern[16] = 0.25;
    pattern[15] = -0.60;
  endtask

  initial begin
    restore_pattern();
    for (int k = 0; k < 20; k++) lower_spread[k] = 0.0;
    lower_spread[4] = 0.02;
    lower_spread[2] = -0.01;
    lower_spread[9] = -0.01;
    lower_spread[13] = -0.015;
    lower_spread[10] = 0.01;

    // Offsets that the half-difference must cancel
    offset1 = 0.6e-3;
    offset2 = -0.9e-3;
    injection[0] = -0.8e-3;
    injection[1] = -0.5e-3;
    vin = 0.0;
    set_capacitors(0.0, 0);

    $display("[tb] reset at start");
    #1 rst_n = 1'b0;
    #1 checking = 1;
    reset_reference();
    repeat (4) @(posedge clk);

    $display("[tb] ideal capacitors, calibration skipped: frame plan and DC codes");
    restart(0);
    wait_converting();
    check_dc(-511.3);
    check_dc(-100.25);
    check_dc(0.3);
    check_dc(-0.9);
    check_dc(200.7);
    check_dc(511.6);
    if (cal_done !== 1'b0 || comp2_en !== 1'b0) fail("calibration ran with cal_en low");

    $display("[tb] ideal capacitors, calibrated");
    restart(1);
    wait_converting();
    check_results("ideal", 1);

    run_set("A", 16.0);
    run_set("B", -48.0);
    run_set("C", 58.0);

    $display("[tb] set D: P MSB residual 120 steps (15 LSB), beyond the search range");
    set_residual(120.0);
    restart(1);
    wait_converting();
    check_results("D", 0);
    $display("[tb] set D: cal_sat = %b, cal_done = %b", cal_sat, cal_done);
    if (cal_sat !== 1'b1) fail("set D: cal_sat stayed low");
    if (cal_done !== 1'b1) fail("set D: cal_done stayed low");
    repeat (3) @(frame_start);

    // Saturate every search in the direction that makes the N5 and P5 terms largest, which
    // is the widest value the error terms can take
    $display("[tb] saturated searches: widest error terms");
    for (int k = 0; k < 20; k++) pattern[k] = 0.0;
    pattern[8] = -40.0;
    pattern[7] = -20.0;
    pattern[6] = -30.0;
    pattern[5] = 20.0;
    for (int k = 5; k < 9; k++) pattern[10 + k] = -pattern[k];
    set_capacitors(1.0, 0);
    restart(1);
    wait_converting();
    check_results("widest", 0);
    $display("[tb] widest terms: P5 %0d and N5 %0d quarter steps, within the 10-bit range",
             exp_term[6], exp_term[7]);
    if (exp_term[6] != 238 || exp_term[7] != -238)
      fail($sformatf("widest terms are %0d and %0d quarter steps, expected 238 and -238",
                     exp_term[6], exp_term[7]));
    restore_pattern();

    $display("[tb] reset during measurement 5 of a calibration");
    set_residual(16.0);
    restart(1);
    wait_converting();
    save_results();
    restart(1);
    wait (ref_mode == R_MEASURE && ref_meas == 5 && ref_step == 9);
    #37 rst_n = 1'b0;
    #1 check_outputs();
    repeat (2) @(posedge clk);
    #30 rst_n = 1'b1;
    wait_converting();
    compare_results("calibration after a reset during calibration");
    check_results("A again", 1);

    $display("[tb] reset during cycle 9 of a frame");
    repeat (2) @(frame_start);
    wait (ref_mode == R_CONVERT && ref_step == 9);
    #20 rst_n = 1'b0;
    #1 check_outputs();
    repeat (2) @(posedge clk);
    #30 rst_n = 1'b1;
    @(posedge clk);
    #5 if (cal_done !== 1'b0) fail("cal_done survived a reset");
    wait_converting();
    compare_results("calibration after a reset during a frame");
    repeat (3) @(frame_start);

    $display("[tb] reset in the second half of cycle 4 of a frame");
    wait (ref_mode == R_CONVERT && ref_step == 4);
    @(negedge clk);
    #20 rst_n = 1'b0;
    #1 check_outputs();
    if (dut.trk_drv !== 1'b0 || dut.trk_keep !== 1'b0 || trk !== 1'b0)
      fail($sformatf("reset left trk_drv = %b, trk_keep = %b, trk = %b", dut.trk_drv, dut.trk_keep, trk));
    repeat (2) @(posedge clk);
    #30 rst_n = 1'b1;
    wait_converting();
    compare_results("calibration after a reset in cycle 4");

    $display("[tb] cal_en falls between the first and third edges after reset release");
    @(posedge clk);
    #20 rst_n = 1'b0;
    cal_en = 1'b1;
    repeat (3) @(posedge clk);
    #30 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #10 cal_en = 1'b0;
    wait_converting();
    if (cal_done !== 1'b1) fail("cal_en was not taken from its synchronizer");
    compare_results("calibration with cal_en falling after release");

    $display("[tb] averaged measurements, Comp2 noise %0.1f mV rms, %0d calibrations each", NOISE_V * 1e3,
             NOISE_RUNS);
    begin
      real spread [0:3];
      real expected;
      set_residual(16.0);
      restart(1);
      wait_converting();
      read_differences();
      for (int index = 0; index < 8; index++) noiseless[index] = read_back[index];
      for (int setting = 0; setting < 4; setting++) begin
        averaged_spread(setting, spread[setting]);
        $display("[tb] cal_avg %0d (%0d repeats): R spread %0.3f steps rms", setting, 1 << setting,
                 spread[setting]);
      end
      for (int setting = 1; setting < 4; setting++) begin
        expected = $sqrt(real'(1 << setting));
        if (spread[0] / spread[setting] < 0.75 * expected || spread[0] / spread[setting] > 1.33 * expected)
          fail($sformatf("%0d repeats cut the R spread by %0.2f, not about %0.2f", 1 << setting,
                         spread[0] / spread[setting], expected));
      end
    end

    if (failures == 0) $display("PASS: 0 failures");
    else $display("FAIL: %0d failures", failures);
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #2e9;
    fail("timeout");
    $display("FAIL: %0d failures", failures);
    $finish;
  end

endmodule
