`timescale 1ns / 1ps

// Self-checking testbench of radsync_logic around a behavioural model of the analog chain.
module radsync_logic_tb;

  localparam real LSB_MV = 6.5 / 32.0;
  localparam real INPUT_MV = 8.0;
  localparam real WARMUP_ERROR_MV = 20.0;
  localparam int WARMUP_WINDOWS_AFTER_RESET = 4;
  localparam real PHASE_NS = 2.0;
  localparam real COMPARATOR_NS = 3.0;
  localparam real PRECHARGE_NS = 1.0;
  localparam real SETTLE_NS = 0.1;

  // DUT
  logic clk = 1'b0;
  logic rst_n;
  logic lf = 1'b0;
  logic cal = 1'b0;
  logic cmp = 1'bx;
  logic int_en, int_en2, dump, strobe, short, eoc, done;
  logic [5:0] code;

  radsync_logic dut (.*);

  // Carrier clock, already delayed
  realtime half_period = 500.0;

  always #(half_period) clk = !clk;

  function automatic realtime period_of(input logic range_lf);
    return range_lf ? 20000.0 : 1000.0;
  endfunction

  function automatic int periods_of(input logic range_lf);
    return range_lf ? 4 : 16;
  endfunction

  // Analog model
  // Phase 1 runs while the clock is high and int_en is set, phase 2 while it is
  // low and int_en2 is set. The integrator sums the residual offset in either
  // phase and is cleared by dump.
  logic integrating;
  real offset_mv = 0.0;
  real integrator = 0.0;
  real rate = 0.0;
  realtime last_update = 0.0;
  logic active = 1'b0;
  int windows_since_reset = 0;

  // The drivers gate the clock with late copies of int_en and int_en2, so each
  // enable settles while the clock holds its own phase off.
  logic int_en_late, int_en2_late;
  assign #(PHASE_NS) int_en_late = int_en;
  assign #(PHASE_NS) int_en2_late = int_en2;
  assign integrating = clk ? int_en_late : int_en2_late;

  function automatic real residual_mv();
    real value;
    value = offset_mv - (real'(int'(code)) - 32.0) * LSB_MV;
    if (!short) value += INPUT_MV;
    if (windows_since_reset <= WARMUP_WINDOWS_AFTER_RESET)
      value += (offset_mv >= 0.0) ? -WARMUP_ERROR_MV : WARMUP_ERROR_MV;
    return value;
  endfunction

  task automatic update_integrator();
    if (active) integrator += rate * ($realtime - last_update);
    last_update = $realtime;
    active      = integrating && !dump;
    rate        = residual_mv();
    if (dump) integrator = 0.0;
  endtask

  always @(integrating, dump, code, short, offset_mv) update_integrator();

  always @(posedge dump) windows_since_reset++;

  always @(negedge rst_n) windows_since_reset = 0;

  // The comparator resolves the sign after the phases have stopped and holds it
  // while strobe is high. Like a StrongARM it returns to 0 once strobe falls, so
  // a search that read cmp after the hold would take wrong decisions.
  always @(posedge strobe) begin
    #(COMPARATOR_NS);
    if (strobe === 1'b1) begin
      update_integrator();
      cmp = integrator > 0.0;
    end
  end

  always @(negedge strobe) cmp <= #(PRECHARGE_NS) 1'b0;

  // Window timing checks
  // A range switch or a reset leaves up to two windows of mixed length, so the
  // lengths are only checked from the second dump after either.
  int window_errors = 0;
  int search_errors = 0;
  realtime dump_start = 0.0, dump_end = 0.0;
  realtime integrate_start = 0.0, integrate_end = 0.0;
  realtime phase_start = 0.0, strobe_start = 0.0;
  int windows_since_switch = 0;
  logic dump_checked = 1'b0;
  logic window_checked = 1'b0;
  logic whole_window = 1'b0;
  logic range_at_start = 1'b0;

  always @(lf or negedge rst_n) begin
    windows_since_switch = 0;
    dump_checked = 1'b0;
    window_checked = 1'b0;
  end

  always @(posedge dump) begin
    windows_since_switch++;
    dump_start = $realtime;
    dump_checked = windows_since_switch >= 2;
  end

  always @(negedge dump) begin
    dump_end = $realtime;
    if (dump_checked && dump_end - dump_start != period_of(lf) / 2.0) window_errors++;
  end

  // int_en2 spans the window, from the first phase 1 to the end of the last phase
  // 2; int_en leads it by half a period at both ends.
  always @(posedge int_en2) begin
    integrate_start = $realtime;
    range_at_start = lf;
    window_checked = windows_since_switch >= 2;
  end

  always @(negedge int_en2) begin
    integrate_end = $realtime;
    whole_window = integrate_end - integrate_start
        == periods_of(range_at_start) * period_of(range_at_start);
    if (window_checked && (!whole_window || integrate_start != dump_end)) window_errors++;
  end

  always @(posedge int_en) begin
    #(SETTLE_NS);
    if (windows_since_switch >= 2 && (dump !== 1'b1 || $realtime - dump_start > 2 * SETTLE_NS))
      window_errors++;
  end

  always @(negedge int_en)
    if (window_checked && integrate_start + (periods_of(lf) - 0.5) * period_of(lf) != $realtime)
      window_errors++;

  always @(posedge integrating) phase_start = $realtime;

  always @(negedge integrating)
    if (window_checked && $realtime - phase_start != periods_of(lf) * period_of(lf))
      window_errors++;

  // Every strobe must follow a whole window, also right after reset or a range
  // switch. It is checked a moment after it rises because int_en2 falls on the
  // same edge.
  always @(posedge strobe) begin
    strobe_start = $realtime;
    #(SETTLE_NS);
    if (!whole_window || eoc !== 1'b1 || strobe_start != integrate_end) window_errors++;
    whole_window = 1'b0;
  end

  always @(negedge strobe)
    if (window_checked && $realtime - strobe_start != period_of(lf)) window_errors++;

  // Outputs move only on clock edges and at reset, so overlaps are looked for
  // just after each edge, when both ends of a handover have settled.
  always @(clk) begin
    #(SETTLE_NS);
    if (int_en2 && (dump || strobe)) window_errors++;
  end

  // Reset test
  int reset_unknowns = 0;
  int reset_value_errors = 0;

  task automatic check_known(input string where);
    logic [12:0] outputs;
    outputs = {int_en, int_en2, dump, strobe, short, code, eoc, done};
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i])) begin
        reset_unknowns++;
        $display("reset: output bit %0d unknown %s", i, where);
      end
  endtask

  task automatic run_reset_test();
    rst_n = 1'b0;
    #1;
    check_known("in reset before the first clock edge");
    if (code !== 6'b100000) reset_value_errors++;
    repeat (4) @(clk) #1 check_known("in reset with the clock running");
    if (code !== 6'b100000) reset_value_errors++;
    @(posedge clk) #250 rst_n = 1'b1;
    repeat (40) @(clk) #1 check_known("after reset");
  endtask

  // The reset is asynchronous, so it must clear every output between clock edges.
  task automatic check_reset_values();
    @(posedge clk) #100 rst_n = 1'b0;
    #1;
    check_known("in a reset during a window");
    if ({int_en, int_en2, dump, strobe, short, code, eoc, done} !== {4'b0000, 1'b0, 6'b100000, 2'b00})
      reset_value_errors++;
    lf = !lf;
    #1;
    if (code !== 6'b100000) reset_value_errors++;
    lf = !lf;
    @(posedge clk) #250 rst_n = 1'b1;
  endtask

  // Search cases
  int cases = 0;
  int cases_failed = 0;

  task automatic set_range(input logic range_lf);
    @(posedge clk) #1;
    lf = range_lf;
    half_period = period_of(range_lf) / 2.0;
  endtask

  task automatic wait_done(output logic timed_out);
    realtime limit;
    limit = $realtime + 14 * (periods_of(lf) + 1) * period_of(lf);
    timed_out = 1'b1;
    while ($realtime < limit) begin
      @(clk);
      if (done === 1'b1 && short === 1'b0) begin
        timed_out = 1'b0;
        break;
      end
      if (short !== 1'b1) search_errors++;
    end
  endtask

  task automatic start_search(input logic pulse = 1'b0);
    @(posedge clk) #1 cal = 1'b0;
    @(posedge clk) #1 cal = 1'b1;
    if (pulse) @(posedge clk) #1 cal = 1'b0;
    repeat (2 * (periods_of(lf) + 2)) begin
      @(negedge clk);
      if (short === 1'b1) break;
    end
    if (short !== 1'b1 || done !== 1'b0) search_errors++;
  endtask

  task automatic check_case(input string name, input real offset, input logic timed_out,
                            input int errors_before, output int found);
    real ideal;
    logic pass;
    ideal = 32.0 + offset / LSB_MV;
    if (ideal < 0.0) ideal = 0.0;
    if (ideal > 63.0) ideal = 63.0;
    found = int'(code);
    pass = !timed_out && search_errors + window_errors == errors_before
        && (real'(found) - ideal) <= 1.0 && (ideal - real'(found)) <= 1.0;
    cases++;
    if (!pass) cases_failed++;
    $display("case %-28s offset %+8.4f mV  code %2d  ideal %6.2f  %s", name, offset, found, ideal,
             pass ? "pass" : (timed_out ? "MISS (no done)" : "MISS"));
  endtask

  task automatic search_case(input string name, input real offset, output int found,
                             input logic pulse = 1'b0);
    logic timed_out;
    int errors_before;
    errors_before = search_errors + window_errors;
    offset_mv = offset;
    start_search(pulse);
    wait_done(timed_out);
    check_case(name, offset, timed_out, errors_before, found);
  endtask

  real offsets[13] = '{-6.0, -3.0, -0.3, 0.3, 3.0, 6.0,
                      3.0 * LSB_MV, -3.0 * LSB_MV, 0.5 * LSB_MV, -0.5 * LSB_MV, 0.0,
                      7.0, -7.0};

  initial begin
    #50ms;
    $fatal(1, "watchdog: the testbench did not finish");
  end

  initial begin
    int found, kept_1mhz, kept_50khz;
    logic timed_out;
    int errors_before;

    // Reset with cal already high, so the first search starts on its own
    cal = 1'b1;
    offset_mv = 2.0;
    run_reset_test();
    errors_before = search_errors + window_errors;
    wait_done(timed_out);
    check_case("1MHz from reset", offset_mv, timed_out, errors_before, found);

    // cal held high must not start another search
    errors_before = search_errors;
    repeat (3 * 17) begin
      @(posedge clk);
      if (short !== 1'b0 || done !== 1'b1) search_errors++;
    end
    cases++;
    if (search_errors != errors_before) cases_failed++;
    $display("case %-28s %s", "cal held high, no search", search_errors == errors_before ? "pass" : "MISS");

    // Both offset signs, both ranges
    foreach (offsets[i]) search_case($sformatf("1MHz #%0d", i), offsets[i], found);
    set_range(1'b1);
    foreach (offsets[i]) search_case($sformatf("50kHz #%0d", i), offsets[i], found);

    // Each range keeps its own code
    set_range(1'b0);
    search_case("1MHz before range switch", 4.1, kept_1mhz);
    set_range(1'b1);
    search_case("50kHz before range switch", -2.2, kept_50khz);
    set_range(1'b0);
    repeat (40) @(posedge clk);
    cases++;
    if (code !== 6'(kept_1mhz) || short !== 1'b0) begin
      cases_failed++;
      $display("case 1MHz code kept                 code %2d  expected %2d  MISS", code, kept_1mhz);
    end else
      $display("case 1MHz code kept                 code %2d  expected %2d  pass", code, kept_1mhz);
    set_range(1'b1);
    repeat (10) @(posedge clk);
    cases++;
    if (code !== 6'(kept_50khz) || short !== 1'b0) begin
      cases_failed++;
      $display("case 50kHz code kept                code %2d  expected %2d  MISS", code, kept_50khz);
    end else
      $display("case 50kHz code kept                code %2d  expected %2d  pass", code, kept_50khz);

    // A cal pulse shorter than a window still starts a search
    set_range(1'b0);
    search_case("1MHz after a one-period cal", -1.7, found, 1'b1);

    // A range switch during a search restarts it in the new range
    begin
      logic timed_out;
      int errors_before;
      offset_mv = 1.3;
      start_search();
      repeat (3 * 17) @(posedge clk);
      set_range(1'b1);
      errors_before = search_errors + window_errors;
      repeat (2 * 5) @(negedge clk);
      // the search restarted at its one warm-up window, since the analog had settled
      if (short !== 1'b1 || dut.search_window < dut.LATE_START || dut.search_window > dut.LATE_START + 4'd1)
        search_errors++;
      wait_done(timed_out);
      check_case("50kHz after a switch in a search", offset_mv, timed_out, errors_before, found);
    end

    check_reset_values();

    $display("cases: %0d run, %0d failed", cases, cases_failed);
    $display("sign_cases_failed = %0d", cases_failed);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("reset_value_errors = %0d", reset_value_errors);
    $display("window_errors = %0d", window_errors);
    $display("search_errors = %0d", search_errors);
    $finish;
  end

endmodule
