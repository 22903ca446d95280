// ascr2r calibration logic testbench

`timescale 1ns / 1ps

module calibration_tb;

  localparam real LSB_MV = 2.344;
  localparam int CLOCK_LIMIT = 64;
  localparam int SEARCH_BITS = 5;
  localparam int SYNC_CLOCKS = 2;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [9:0] code = 10'd0;
  logic comp = 1'b0;
  logic [6:0] d, dn, u, un;
  logic [5:0] trim;
  logic swap, connect, comp_clk, done;

  ascr2r_logic dut (.*);

  always #100 clk = ~clk;

  // Segment encoding of the two calibration codes
  localparam logic [6:0] UNARY_ABOVE = 7'b0001111;
  localparam logic [6:0] BINARY_ABOVE = 7'b0000000;
  localparam logic [6:0] UNARY_BELOW = 7'b0000111;
  localparam logic [6:0] BINARY_BELOW = 7'b1111111;

  // Thermometer lines expected for a code
  function automatic logic [6:0] expected_unary(logic [9:0] applied_code);
    case (applied_code[9:7])
      3'd0: return 7'b0000000;
      3'd1: return 7'b0000001;
      3'd2: return 7'b0000011;
      3'd3: return 7'b0000111;
      3'd4: return 7'b0001111;
      3'd5: return 7'b0011111;
      3'd6: return 7'b0111111;
      default: return 7'b1111111;
    endcase
  endfunction

  // Read the code back from the ladder drives
  function automatic logic [9:0] applied_code();
    return 10'(128 * $countones(u)) + 10'(d);
  endfunction

  // Analog model
  // Ladder P has a unary leg high for every U line and binary leg i high for D[i], ladder M
  // the same for UN and DN. OUTP - OUTM is half their difference in LSB, so 512 gives +0.5 LSB.
  real buffer_offset_mv = 0.0;
  real comparator_offset_mv = 0.0;
  real full_step_mv = 1.43;

  function automatic real output_mv(logic [5:0] applied_trim);
    real ladder_p, ladder_m;
    ladder_p = 128.0 * $countones(u) + real'(d);
    ladder_m = 128.0 * $countones(un) + real'(dn);
    return (ladder_p - ladder_m) / 2.0 * LSB_MV + buffer_offset_mv
        + (real'(applied_trim) - 32.0) * full_step_mv / 2.0;
  endfunction

  // Record the controls at each strobe
  // The comparator offset stays in the comparator's own frame, so it changes sign against
  // OUTP - OUTM when SWAP exchanges the inputs.
  localparam int STROBE_LIMIT = 32;
  int strobes = 0;
  logic [9:0] strobe_code[STROBE_LIMIT];
  logic [5:0] strobe_trim[STROBE_LIMIT];
  logic strobe_swap[STROBE_LIMIT];
  logic strobe_connect[STROBE_LIMIT];
  logic strobe_comp[STROBE_LIMIT];
  realtime strobe_settle[STROBE_LIMIT];
  realtime last_control_change = 0;

  always @(d or dn or u or un or trim or swap or connect) last_control_change = $realtime;

  always @(posedge comp_clk) begin
    real seen_mv;
    logic decision;
    seen_mv = (swap ? -output_mv(trim) : output_mv(trim)) + comparator_offset_mv;
    decision = connect && !$isunknown({d, dn, u, un}) ? (seen_mv > 0.0) : 1'bx;
    if (strobes < STROBE_LIMIT) begin
      strobe_code[strobes]    = applied_code();
      strobe_trim[strobes]    = trim;
      strobe_swap[strobes]    = swap;
      strobe_connect[strobes] = connect;
      strobe_comp[strobes]    = decision;
      strobe_settle[strobes]  = $realtime - last_control_change;
    end
    strobes++;
    #5 comp = decision;
  end

  // Tally
  int cases = 0;
  int failures = 0;
  int reports = 0;
  string case_label;
  real worst_error = 0.0;
  int judged_cases = 0;
  int edge_cases = 0;
  int latest_done_clock = 0;

  task automatic fail(string message);
    failures++;
    if (reports < 40) $display("  FAIL %s: %s", case_label, message);
    else if (reports == 40) $display("  further failures are counted without detail");
    reports++;
  endtask

  // Check the reset state
  task automatic check_reset_state(string when);
    if (u !== UNARY_ABOVE || un !== ~UNARY_ABOVE || d !== BINARY_ABOVE || dn !== ~BINARY_ABOVE
        || trim !== 6'd32 || swap !== 1'b0 || connect !== 1'b0 || comp_clk !== 1'b0
        || done !== 1'b0)
      fail($sformatf("%s: outputs u=%b un=%b d=%b dn=%b trim=%0d swap=%b connect=%b comp_clk=%b done=%b",
                     when, u, un, d, dn, trim, swap, connect, comp_clk, done));
  endtask

  // Check the drives of one code
  function automatic bit drives_match(logic [9:0] expected_code);
    return u === expected_unary(expected_code) && un === ~expected_unary(expected_code)
        && d === expected_code[6:0] && dn === ~expected_code[6:0];
  endfunction

  // Watch the drives between clock edges
  // Under reset the drives may change at any time, and otherwise only at a rising edge of CLK.
  realtime last_edge = -1.0;
  int drive_changes = 0;
  always @(posedge clk) last_edge = $realtime;
  always @(d or dn or u or un) begin
    drive_changes++;
    if (rst_n === 1'b1 && $realtime != last_edge)
      fail($sformatf("drives changed at %.1f ns, last edge at %.1f ns", $realtime, last_edge));
  end

  // Threshold of one search in full steps
  // The search returns the largest trial S below it, clamped at 0 and 31.
  function automatic real threshold(logic [9:0] search_code, logic search_swap);
    real offset_mv;
    offset_mv = (real'(search_code) - 511.5) * LSB_MV + buffer_offset_mv
        + (search_swap ? -comparator_offset_mv : comparator_offset_mv);
    return (32.0 - offset_mv / (full_step_mv / 2.0)) / 2.0;
  endfunction

  // Follow one search through its strobes
  task automatic check_search(int first, logic search_swap, output int result);
    logic [4:0] trial;
    logic [4:0] kept;
    logic decision;
    real settle_ns;
    trial = 5'b10000;
    result = 0;
    for (int bit_index = SEARCH_BITS - 1; bit_index >= 0; bit_index--) begin
      int strobe;
      strobe = first + SEARCH_BITS - 1 - bit_index;
      if (strobe_code[strobe] !== (search_swap ? 10'd511 : 10'd512)
          || strobe_swap[strobe] !== search_swap || strobe_connect[strobe] !== 1'b1)
        fail($sformatf("strobe %0d: code %0d, swap %b, connect %b", strobe,
                       strobe_code[strobe], strobe_swap[strobe], strobe_connect[strobe]));
      if (strobe_trim[strobe] !== {trial, 1'b0})
        fail($sformatf("strobe %0d: trim %0d, search expects %0d", strobe, strobe_trim[strobe],
                       {trial, 1'b0}));
      settle_ns = strobe_settle[strobe];
      if (settle_ns < 100.0)
        fail($sformatf("strobe %0d: controls settled %.1f ns only", strobe, settle_ns));
      trial = strobe_trim[strobe][5:1];
      decision = strobe_comp[strobe] ^ search_swap;
      kept = decision ? trial & ~(5'd1 << bit_index) : trial;
      if (bit_index > 0) trial = kept | (5'd1 << (bit_index - 1));
      else result = kept;
    end
  endtask

  // Run one calibration and check it
  // With interrupt_clock >= 0 the sequence is first cut by reset after that many clocks,
  // between edges or exactly at an edge.
  task automatic calibrate(real offset_mv, real comparator_mv, real step_mv,
                           int interrupt_clock = -1, bit at_edge = 1'b0);
    int clocks;
    int first_result, second_result;
    real ideal, error, first_threshold, second_threshold;
    logic [9:0] sampled_code;
    logic [5:0] loaded;

    buffer_offset_mv = offset_mv;
    comparator_offset_mv = comparator_mv;
    full_step_mv = step_mv;
    cases++;
    case_label = $sformatf("offset %+.3f mV, comparator %+.2f mV, step %.2f mV", offset_mv,
                           comparator_mv, step_mv);

    // Hold reset over two clocks
    rst_n = 1'b0;
    code = 10'($urandom);
    repeat (2) @(posedge clk);
    #1 check_reset_state("reset held");

    // Cut a first sequence short
    if (interrupt_clock >= 0) begin
      case_label = {case_label, $sformatf(", reset at clock %0d%s", interrupt_clock,
                                          at_edge ? " edge" : "")};
      @(negedge clk) rst_n = 1'b1;
      repeat (interrupt_clock) @(posedge clk);
      if (at_edge) begin
        @(posedge clk) rst_n = 1'b0;
      end else begin
        #50 rst_n = 1'b0;
      end
      #1 check_reset_state("reset reasserted");
      repeat (2) @(posedge clk);
    end

    // Release reset between edges
    @(negedge clk);
    strobes = 0;
    rst_n = 1'b1;

    // Count clocks up to DONE
    clocks = 0;
    while (clocks < CLOCK_LIMIT + 4) begin
      @(posedge clk);
      clocks++;
      #1;
      if (dn !== ~d) fail($sformatf("clock %0d: dn %b is not the complement of d %b", clocks, dn, d));
      if (un !== ~u) fail($sformatf("clock %0d: un %b is not the complement of u %b", clocks, un, u));
      if (done === 1'b1) break;
      if ({u, d} !== (swap ? {UNARY_BELOW, BINARY_BELOW} : {UNARY_ABOVE, BINARY_ABOVE}))
        fail($sformatf("clock %0d: u %b d %b with swap %b", clocks, u, d, swap));
      if (connect !== (clocks > SYNC_CLOCKS)) fail($sformatf("clock %0d: connect %b", clocks, connect));
    end
    if (done !== 1'b1) begin
      fail($sformatf("no DONE after %0d clocks", clocks));
      return;
    end
    if (clocks > CLOCK_LIMIT) fail($sformatf("DONE after %0d clocks", clocks));
    if (clocks > latest_done_clock) latest_done_clock = clocks;

    // Check the strobes of both searches
    if (strobes != 2 * SEARCH_BITS) begin
      fail($sformatf("%0d strobes", strobes));
      return;
    end
    check_search(0, 1'b0, first_result);
    check_search(SEARCH_BITS, 1'b1, second_result);

    // Check the loaded code
    loaded = trim;
    if (loaded !== 6'(first_result + second_result + 1))
      fail($sformatf("loaded %0d, searches %0d and %0d", loaded, first_result, second_result));
    first_threshold = threshold(10'd512, 1'b0);
    second_threshold = threshold(10'd511, 1'b1);
    ideal = 32.0 - buffer_offset_mv / (full_step_mv / 2.0);
    if (ideal < 1.0) ideal = 1.0;
    if (ideal > 63.0) ideal = 63.0;
    error = real'(loaded) - ideal;
    if (error < 0.0) error = -error;

    // Judge the midpoint where both searches can reach their thresholds
    // A search whose threshold lies off its range stops at 0 or 31, and the midpoint then
    // follows the other search alone. Such a case is judged by the load above and, with both
    // searches off the same end, by the clamp at 1 or 63.
    if (first_threshold >= 0.0 && first_threshold < 32.0 && second_threshold >= 0.0
        && second_threshold < 32.0) begin
      if (error > 1.0 + 1e-6)
        fail($sformatf("loaded %0d, ideal %.2f half steps", loaded, ideal));
      if (error > worst_error) worst_error = error;
      judged_cases++;
    end else begin
      edge_cases++;
    end
    if (first_threshold < 0.0 && second_threshold < 0.0) begin
      if (loaded !== 6'd1) fail($sformatf("loaded %0d below the range", loaded));
    end else if (first_threshold >= 32.0 && second_threshold >= 32.0) begin
      if (loaded !== 6'd63) fail($sformatf("loaded %0d above the range", loaded));
    end

    // No search ends on a rail while its threshold lies a full step inside the range
    if ((first_result == 0 || first_result == 31) && first_threshold >= 2.0
        && first_threshold < 30.0)
      fail($sformatf("first search ended at %0d, threshold %.2f", first_result, first_threshold));
    if ((second_result == 0 || second_result == 31) && second_threshold >= 2.0
        && second_threshold < 30.0)
      fail($sformatf("second search ended at %0d, threshold %.2f", second_result,
                     second_threshold));

    // Check the released code path
    for (int clock = 0; clock < 4; clock++) begin
      @(negedge clk) code = 10'($urandom);
      sampled_code = code;
      @(posedge clk);
      #1;
      if (!drives_match(sampled_code))
        fail($sformatf("after DONE: u %b un %b d %b dn %b for code %0d", u, un, d, dn,
                       sampled_code));
      if (connect !== 1'b0 || swap !== 1'b0 || comp_clk !== 1'b0 || done !== 1'b1
          || trim !== loaded)
        fail($sformatf("after DONE: connect %b swap %b comp_clk %b done %b trim %0d", connect,
                       swap, comp_clk, done, trim));
    end
  endtask

  // Walk every code after DONE
  // Each code is set between edges, must not reach the drives before the next rising edge, and
  // must be on them after it. An odd stride visits every code once in a scrambled order.
  int decode_checks = 0;

  task automatic check_decode(int stride);
    logic [9:0] held_code;
    logic [5:0] loaded;
    case_label = $sformatf("decode, stride %0d", stride);
    held_code = code;
    loaded = trim;
    if (done !== 1'b1) begin
      fail("DONE low before the walk");
      return;
    end
    for (int step = 0; step < 1024; step++) begin
      @(negedge clk) code = 10'(step * stride);
      #1;
      if (!drives_match(held_code))
        fail($sformatf("code %0d reached the drives before the edge: u %b d %b", code, u, d));
      @(posedge clk);
      #1;
      decode_checks++;
      if (!drives_match(code))
        fail($sformatf("code %0d: u %b un %b d %b dn %b", code, u, un, d, dn));
      if (connect !== 1'b0 || swap !== 1'b0 || comp_clk !== 1'b0 || done !== 1'b1
          || trim !== loaded)
        fail($sformatf("code %0d: connect %b swap %b comp_clk %b done %b trim %0d", code,
                       connect, swap, comp_clk, done, trim));
      held_code = code;
    end
  endtask

  // Sweep offsets, comparator offsets and trim steps
  real step_list[3] = '{1.43, 1.29, 1.75};
  real comparator_list[5] = '{-2.0, -0.6, 0.0, 0.6, 2.0};
  real beyond_list[8] = '{32.0, 33.0, 36.0, 45.0, 60.0, 90.0, 31.5, 34.5};

  initial begin
    int sweep_start;

    // Sweep every half step of the range and the quarter steps between
    foreach (step_list[step]) begin
      foreach (comparator_list[comparator]) begin
        sweep_start = failures;
        worst_error = 0.0;
        for (int quarter = -62; quarter <= 62; quarter++)
          calibrate(quarter * step_list[step] / 4.0, comparator_list[comparator], step_list[step]);
        foreach (beyond_list[beyond]) begin
          calibrate(beyond_list[beyond] * step_list[step] / 2.0, comparator_list[comparator],
                    step_list[step]);
          calibrate(-beyond_list[beyond] * step_list[step] / 2.0, comparator_list[comparator],
                    step_list[step]);
        end
        $display("step %.2f mV, comparator %+.2f mV: worst error %.2f half steps, %0d failures",
                 step_list[step], comparator_list[comparator], worst_error,
                 failures - sweep_start);
      end
    end
    $display("DONE at most %0d clocks after reset release", latest_done_clock);
    $display("%0d cases judged against the ideal code, %0d with a search off its range",
             judged_cases, edge_cases);

    // Cut the sequence by reset at every clock
    sweep_start = failures;
    for (int clock = 0; clock <= latest_done_clock + 1; clock++) begin
      calibrate(5.3, 0.6, 1.43, clock);
      calibrate(-8.1, -1.4, 1.29, clock);
    end
    calibrate(5.3, 0.6, 1.43, 12, 1'b1);
    $display("reset at every clock: %0d failures", failures - sweep_start);

    // Decode every code in two orders after a calibration of each offset sign
    sweep_start = failures;
    calibrate(3.7, 0.6, 1.43);
    check_decode(1);
    check_decode(389);
    calibrate(-6.2, -2.0, 1.29);
    check_decode(1);
    check_decode(389);
    $display("decode at every code: %0d checks, %0d drive changes, %0d failures", decode_checks,
             drive_changes, failures - sweep_start);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
