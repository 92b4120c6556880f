// A precision of 1 ns sets the tick of the Icarus shim in ngspice. A finer tick
// makes the shim report a time reversal whenever ngspice rejects a timestep
// just after an output edge.
`timescale 1ns / 1ns

// Window sequencer and start-up offset search of radsyncdemod.
// The logic runs on the delayed carrier clock, so its window edges are the
// commutation edges. Windows of n + 1 periods run back to back from reset: half a
// period of dump, n periods of integration and half a period of hold, with n = 16
// in the 1 MHz range and n = 4 in the 50 kHz range. A search (cal rising, or cal
// high at reset) shorts the input, lets the analog settle, then decides one code bit
// per window from the MSB down. Its last window integrates half its periods at the
// code found and half at the next code up, and the sign of that output picks the
// nearer of the two. Each range keeps its own code register.
module radsync_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       lf,
    input  logic       cal,
    input  logic       cmp,
    output logic       int_en,
    output logic       int_en2,
    output logic       dump,
    output logic       strobe,
    output logic       short,
    output logic [5:0] code,
    output logic       eoc,
    output logic       done
);

  localparam logic [4:0] PERIODS_1MHZ = 5'd16;
  localparam logic [4:0] PERIODS_50KHZ = 5'd4;
  localparam logic [5:0] MIDSCALE = 6'b100000;

  localparam logic [3:0] WARMUP_WINDOWS = 4'd4;
  localparam logic [3:0] CHECK_WINDOW = WARMUP_WINDOWS + 4'd6;

  // A search within four windows of reset lets four windows settle the analog from
  // power-up. A later search (cal, or a range switch) starts at the last warm-up
  // window, because the loops have settled by then and a range switch settles
  // within one window.
  localparam logic [3:0] LATE_START = WARMUP_WINDOWS - 4'd1;

  // Falling-edge state
  logic [4:0] period;
  logic       range_lf;
  logic       running;
  logic       aborted;
  logic       dump_fall;
  logic       window_open;
  logic       cal_last;
  logic       cal_request;
  logic       searching;
  logic [3:0] search_window;
  logic       search_lf;
  logic [2:0] windows_run;
  logic [5:0] code_1mhz;
  logic [5:0] code_50khz;
  logic [5:0] kept_code;

  // Rising-edge state
  logic       dump_rise;
  logic       strobe_set;

  logic [4:0] last_period;
  logic       window_start;
  logic       range_switch;
  logic       cal_rose;

  assign last_period  = range_lf ? PERIODS_50KHZ : PERIODS_1MHZ;
  assign window_start = !running || period == last_period;
  assign range_switch = lf != range_lf && !window_start;
  assign cal_rose     = cal && !cal_last;

  // Window timing
  // A range switch cuts the present window short. We park at once and start a
  // new window at the next falling edge without a strobe, because a window of
  // mixed length carries no valid sign.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      period       <= '0;
      range_lf     <= 1'b0;
      running      <= 1'b0;
      aborted      <= 1'b0;
      window_open  <= 1'b0;
      dump_fall    <= 1'b0;
    end else begin
      running      <= 1'b1;
      dump_fall    <= window_start;
      if (window_start) begin
        period      <= '0;
        range_lf    <= lf;
        aborted     <= 1'b0;
        window_open <= 1'b1;
      end else if (range_switch) begin
        period      <= lf ? PERIODS_50KHZ : PERIODS_1MHZ;
        range_lf    <= lf;
        aborted     <= 1'b1;
        window_open <= 1'b0;
      end else begin
        period      <= period + 5'd1;
        window_open <= period + 5'd1 != last_period;
      end
    end
  end

  // Each phase enable changes half a period away from the edges that it gates,
  // so the phases start and stop on the clock alone. int_en gates phase 1 (clock
  // high): it is window_open, a falling-edge flop that rises at the start of the
  // dump and falls at the start of the last phase 2. int_en2 gates phase 2 (clock
  // low): it follows window_open on rising edges, from the first phase 1 to the
  // end of the last phase 2, which is also the window that the drivers leave
  // unparked.
  // dump rises on a falling edge and falls on the next rising edge; it is the AND
  // of one flop of either edge, and only one of them moves at any edge, so it
  // cannot glitch. The strobe rises on the rising edge that ends a whole window
  // and stays up through the next dump. The search reads cmp on the falling edge
  // in between, so the comparator's decision is steady for half a period on
  // either side of that edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      int_en2    <= 1'b0;
      dump_rise  <= 1'b0;
      strobe_set <= 1'b0;
      eoc        <= 1'b0;
    end else begin
      int_en2    <= window_open;
      dump_rise  <= dump_fall;
      strobe_set <= int_en2 && !window_open && !aborted;
      eoc        <= running && !aborted && period == last_period;
    end
  end

  assign int_en = window_open;
  assign dump   = dump_fall && !dump_rise;
  assign strobe = strobe_set;

  // Search sequence, one step a window
  // The decision on a window is taken at the falling edge that ends its hold,
  // while the comparator still holds its sign, so the next trial code is in place
  // half a period before the next window integrates. A range switch during a
  // search restarts it in the new range, and the range left gets back the code
  // that it had before its search (kept_code), never a half-decided one. A cal
  // that rises again during a search restarts it and keeps the same kept_code.
  // A search on signs alone leaves up to a whole step, more where the DAC's
  // mismatch widens the step at a carry. So the last window integrates the
  // code found for the first half of its periods and the next code up for the
  // second half (check_upper turns on and off with rising edges, as the
  // integration does), and a positive output means that the next code is the
  // nearer one. The next code is registered on rising edges to keep the adder
  // out of the half-period path to the code pins.
  logic       search_request;
  logic [5:0] trial;
  logic [2:0] bit_index;

  assign search_request = cal_request || cal_rose || (searching && lf != search_lf);
  assign trial          = search_lf ? code_50khz : code_1mhz;
  assign bit_index      = 3'(CHECK_WINDOW - 4'd1 - search_window);

  // Check window's upper half
  logic       check_upper;
  logic [5:0] check_code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_upper <= 1'b0;
      check_code  <= '0;
    end else begin
      check_upper <= searching && search_window == CHECK_WINDOW && trial != 6'd63
                     && window_open && period >= (last_period >> 1);
      check_code  <= trial + 6'd1;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_last      <= 1'b0;
      cal_request   <= 1'b0;
      searching     <= 1'b0;
      search_window <= '0;
      search_lf     <= 1'b0;
      windows_run   <= '0;
      short         <= 1'b0;
      done          <= 1'b0;
      code_1mhz     <= MIDSCALE;
      code_50khz    <= MIDSCALE;
      kept_code     <= MIDSCALE;
    end else begin
      cal_last <= cal;
      if (window_start) begin
        cal_request <= 1'b0;
        if (windows_run != 3'(WARMUP_WINDOWS)) windows_run <= windows_run + 3'd1;
        if (search_request) begin
          searching     <= 1'b1;
          search_window <= windows_run == 3'(WARMUP_WINDOWS) ? LATE_START : '0;
          search_lf     <= lf;
          short         <= 1'b1;
          done          <= 1'b0;
          if (searching && lf != search_lf) begin
            if (search_lf) code_50khz <= kept_code;
            else code_1mhz <= kept_code;
          end
          if (!searching || lf != search_lf) kept_code <= lf ? code_50khz : code_1mhz;
          if (lf) code_50khz <= MIDSCALE;
          else code_1mhz <= MIDSCALE;
        end else if (searching) begin
          if (search_window >= WARMUP_WINDOWS && search_window < CHECK_WINDOW && strobe) begin
            if (search_lf) code_50khz <= decide(trial, bit_index, cmp);
            else code_1mhz <= decide(trial, bit_index, cmp);
          end
          if (search_window == CHECK_WINDOW) begin
            searching <= 1'b0;
            short     <= 1'b0;
            done      <= 1'b1;
          end else begin
            search_window <= search_window + 4'd1;
          end
          if (search_window == CHECK_WINDOW && strobe && cmp && trial != 6'd63) begin
            if (search_lf) code_50khz <= check_code;
            else code_1mhz <= check_code;
          end
        end
      end else if (search_request) begin
        cal_request <= 1'b1;
      end
    end
  end

  // cmp = 1 means the output is still positive, so more code is needed and the
  // trial bit stays
  function automatic logic [5:0] decide(input logic [5:0] value, input logic [2:0] index,
                                        input logic keep);
    logic [5:0] next;
    next        = value;
    next[index] = keep;
    if (index != 3'd0) next[index-3'd1] = 1'b1;
    return next;
  endfunction

  assign code = check_upper && lf == search_lf ? check_code : lf ? code_50khz : code_1mhz;

endmodule
