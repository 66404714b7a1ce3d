// Zebline sequencer testbench
`timescale 1ns / 1ps

module zebline_seq_tb #(
    parameter real RangeSettle = 25e-6,
    parameter real PowerSettle = 20e-6
);

`include "zebline_holds.svh"

  localparam int ResetCycles = 50;
  localparam int RampCycles = 200;
  localparam real ClockNs = 20.0;
  localparam int RandomCycles = 40000;
  localparam int CycleLimit = 200000;
  localparam int WaitLimit = 20000;
  localparam int ShownFailures = 40;
  localparam int Seed = 7411;

  // Place the directed steps by twentieths of the power-up hold and fifteenths of the range
  // hold, so that the bench runs unchanged with short holds.
  localparam int PowerStep = PowerHoldCycles / 20;
  localparam int RangeStep = RangeHoldCycles / 15;

  // macro model figures
  localparam real Supply = 1.8;
  localparam real Capacitance = 50e-12;
  localparam real UnitCurrentA = 390e-9;
  localparam real BufferGain = 0.98;
  localparam real FitStart = 0.4e-6;
  localparam real FitEnd = 3.6e-6;
  localparam real SlopeTolerance = 0.005;
  localparam real SwingFloor = 0.1e-3;
  localparam real ResetBand = 1e-3;

  // reference states
  localparam int PowerHold = 0;
  localparam int RangeHold = 1;
  localparam int PlainReset = 2;
  localparam int Ramp = 3;
  localparam int Disabled = 4;

  // coverage bins, the first three groups offset by the state
  localparam int FrameNew = 0;
  localparam int FrameSame = 5;
  localparam int DropIn = 10;
  localparam int DropWithFrame = 15;
  localparam int DropAtRampEnd = 16;
  localparam int FrameAtRampEnd = 17;
  localparam int FrameAtFall = 18;
  localparam int ReenableInHold = 19;
  localparam int ReenableAfterHold = 20;
  localparam int PowerHoldKept = 21;
  localparam int PowerHoldExtended = 22;
  localparam int RangeHoldRestarted = 23;
  localparam int CodeMidRamp = 24;
  localparam int CodeMidReset = 25;
  localparam int ResetMidRamp = 26;
  localparam int RowsA = 27;
  localparam int RowsB = 28;
  localparam int RowsCut = 29;
  localparam int BinCount = 30;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic powered = 1'b0;
  logic enable = 1'b1;
  logic [3:0] code_in = 4'd5;
  logic range_in = 1'b0;
  logic frame_start = 1'b0;
  logic rst;
  logic [3:0] code;
  logic rng;
  logic row_done;
  real vint;
  real out;
  int timing_errors;

  zebline_seq dut (
      .clk, .rst_n, .enable, .code_in, .range_in, .frame_start,
      .rst, .code, .rng, .row_done
  );

  zebline_macro_model #(
      .Supply(Supply), .Capacitance(Capacitance), .UnitCurrentA(UnitCurrentA),
      .BufferGain(BufferGain), .RangeSettle(RangeSettle), .PowerSettle(PowerSettle)
  ) macro (
      .powered, .check_timing(rst_n), .rst, .code, .rng, .vint, .out, .timing_errors
  );

  always #(ClockNs / 2) clk = ~clk;

  int failures = 0;
  int checks = 0;
  int seed = Seed;
  int covered[BinCount];
  logic wander = 1'b0;

  function automatic string state_name(int state);
    case (state)
      PowerHold: return "power-up hold";
      RangeHold: return "range hold";
      PlainReset: return "plain reset";
      Ramp: return "ramp";
      Disabled: return "disabled state";
      default: return "unknown state";
    endcase
  endfunction

  function automatic string bin_name(int bin);
    if (bin < FrameSame)
      return {"frame_start with a new range in the ", state_name(bin - FrameNew)};
    if (bin < DropIn)
      return {"frame_start with the present range in the ", state_name(bin - FrameSame)};
    if (bin < DropWithFrame)
      return {"enable dropped in the ", state_name(bin - DropIn)};
    case (bin)
      DropWithFrame: return "enable dropped mid-ramp with a new range on the same edge";
      DropAtRampEnd: return "enable dropped on the last edge of a ramp";
      FrameAtRampEnd: return "new range on the edge where a ramp ends";
      FrameAtFall: return "frame_start on the edge where a reset would end";
      ReenableInHold: return "re-enabled while a hold runs";
      ReenableAfterHold: return "re-enabled after the hold ran out";
      PowerHoldKept: return "range change that leaves the power-up hold as it was";
      PowerHoldExtended: return "range change that extends the power-up hold";
      RangeHoldRestarted: return "range change inside a range hold";
      CodeMidRamp: return "code_in changed mid-ramp";
      CodeMidReset: return "code_in changed mid-reset";
      ResetMidRamp: return "rst_n asserted mid-ramp";
      RowsA: return "complete rows in range A";
      RowsB: return "complete rows in range B";
      RowsCut: return "ramps cut by enable";
      default: return "unknown bin";
    endcase
  endfunction

  task automatic fail(string rule, string message);
    failures++;
    if (failures <= ShownFailures)
      $display("FAIL at %t, %s: %s", $realtime, rule, message);
    if (failures == ShownFailures)
      $display("further failures are counted but not shown");
  endtask

  // Reference sequencer

  // Edges are counted from the release of rst_n, and a reset may end on the edge fall_at.
  int edge_count;
  int fall_at;
  int ramp_end;
  int age;
  int hold_kind;
  logic ref_rst;
  logic ref_rng;
  logic ref_done;
  logic ref_pending;
  logic ref_disabled;
  logic [3:0] ref_code;
  logic [3:0] code_in_before;

  function automatic int present_state();
    if (ref_disabled)
      return Disabled;
    if (!ref_rst)
      return Ramp;
    return hold_kind;
  endfunction

  task automatic extend_hold(int end_edge, int kind);
    if (end_edge >= fall_at) begin
      fall_at = end_edge;
      hold_kind = kind;
    end
  endtask

  task automatic reference_edge();
    int state;
    logic was_high;
    logic would_fall;

    edge_count++;
    state = present_state();
    was_high = ref_rst;
    would_fall = ref_rst && enable && edge_count >= fall_at;

    // count the cases that this edge covers
    if (frame_start) begin
      if (range_in != ref_rng)
        covered[FrameNew + state]++;
      else
        covered[FrameSame + state]++;
      if (!ref_rst && edge_count == ramp_end && range_in != ref_rng)
        covered[FrameAtRampEnd]++;
      if (would_fall)
        covered[FrameAtFall]++;
      if (state == Ramp && !enable && range_in != ref_rng)
        covered[DropWithFrame]++;
    end
    if (!enable && !ref_disabled) begin
      covered[DropIn + state]++;
      if (!ref_rst && edge_count == ramp_end)
        covered[DropAtRampEnd]++;
    end
    if (code_in != code_in_before)
      covered[ref_rst ? CodeMidReset : CodeMidRamp]++;

    // latch the range
    if (frame_start)
      ref_pending = range_in;
    ref_done = 1'b0;

    // end the ramp, or cut it
    if (!ref_rst && (edge_count == ramp_end || !enable)) begin
      ref_rst = 1'b1;
      ref_done = edge_count == ramp_end;
      fall_at = edge_count + ResetCycles;
      hold_kind = PlainReset;
    end

    // Apply a new range only on an edge that finds rst already high, and never on the edge
    // that raises it.
    if (was_high && ref_pending != ref_rng) begin
      ref_rng = ref_pending;
      if (hold_kind == PowerHold)
        covered[edge_count + RangeHoldCycles > fall_at ? PowerHoldExtended : PowerHoldKept]++;
      if (hold_kind == RangeHold)
        covered[RangeHoldRestarted]++;
      extend_hold(edge_count + RangeHoldCycles, RangeHold);
    end

    if (ref_rst) begin
      // follow enable
      if (!enable)
        ref_disabled = 1'b1;
      else if (ref_disabled) begin
        ref_disabled = 1'b0;
        covered[edge_count + ResetCycles >= fall_at ? ReenableAfterHold : ReenableInHold]++;
        extend_hold(edge_count + ResetCycles, PlainReset);
      end

      // end the reset, or load the code on an edge that finds rst already high
      if (was_high && enable && edge_count >= fall_at) begin
        ref_rst = 1'b0;
        ramp_end = edge_count + RampCycles;
      end else if (was_high)
        ref_code = code_in;
    end

    age = (ref_rst != was_high) ? 0 : age + 1;
    code_in_before = code_in;
  endtask

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edge_count = 0;
      fall_at = PowerHoldCycles + 1;
      ramp_end = 0;
      age = 0;
      hold_kind = PowerHold;
      ref_rst = 1'b1;
      ref_rng = 1'b0;
      ref_done = 1'b0;
      ref_pending = 1'b0;
      ref_disabled = 1'b0;
      ref_code = 4'd0;
      code_in_before = code_in;
    end else
      reference_edge();
  end

  // Rule monitors on the outputs alone

  int monitor_edges;
  int level_edges;
  int range_changed_at;
  int enabled_at;
  logic last_rst;
  logic last_rng;
  logic [3:0] last_code;
  logic [3:0] last_code_in;
  logic last_enable;
  logic ramp_seen;

  task automatic restart_monitors();
    monitor_edges = 0;
    level_edges = 0;
    range_changed_at = -RangeHoldCycles;
    enabled_at = -ResetCycles;
    last_rst = 1'b1;
    last_rng = 1'b0;
    last_code = 4'd0;
    last_code_in = code_in;
    last_enable = enable;
    ramp_seen = 1'b0;
  endtask

  function automatic string edge_name(logic rst_now);
    if (last_rst === 1'b0 && rst_now === 1'b1)
      return "raises rst";
    if (last_rst === 1'b1 && rst_now === 1'b0)
      return "lowers rst";
    return "leaves rst low";
  endfunction

  task automatic check_reset_values(string when);
    if (rst !== 1'b1 || code !== 4'd0 || rng !== 1'b0 || row_done !== 1'b0)
      fail("reset", $sformatf("%s, rst %b code %b rng %b row_done %b", when, rst, code, rng,
                               row_done));
  endtask

  task automatic monitor_edge();
    int n;
    n = ++monitor_edges;
    level_edges++;

    // enable low holds rst high
    if (enable && !last_enable)
      enabled_at = n;
    if (!enable && rst !== 1'b1)
      fail("enable", "rst is not high after an edge that sees enable low");

    // code follows code_in on every edge that finds rst high and leaves it high
    if (last_rst === 1'b1 && rst === 1'b1 && code !== code_in)
      fail("code", $sformatf("code %0d in reset, code_in %0d on the same edge", code, code_in));

    // code and rng move only on an edge that finds rst high and leaves it high
    if (code !== last_code && !(last_rst === 1'b1 && rst === 1'b1))
      fail("pin timing", $sformatf("code changed on an edge that %s", edge_name(rst)));
    if (rng !== last_rng) begin
      if (!(last_rst === 1'b1 && rst === 1'b1))
        fail("pin timing", $sformatf("rng changed on an edge that %s", edge_name(rst)));
      range_changed_at = n;
    end

    // rst falls
    if (last_rst === 1'b1 && rst === 1'b0) begin
      if (level_edges < ResetCycles)
        fail("row timing", $sformatf("reset of %0d cycles", level_edges));
      if (!ramp_seen && n <= PowerHoldCycles)
        fail("power-up hold", $sformatf("first ramp %0d cycles after release", n));
      if (n < range_changed_at + RangeHoldCycles)
        fail("range hold", $sformatf("ramp %0d cycles after a range change",
                                     n - range_changed_at));
      if (n < enabled_at + ResetCycles)
        fail("enable", $sformatf("ramp %0d cycles after enable rose", n - enabled_at));
      if (code !== last_code_in)
        fail("code", $sformatf("code %0d at the ramp, code_in %0d one clock before", code,
                                 last_code_in));
      ramp_seen = 1'b1;
      level_edges = 0;
    end

    // rst rises
    else if (last_rst === 1'b0 && rst === 1'b1) begin
      if (level_edges == RampCycles && row_done !== 1'b1)
        fail("row timing", "no row_done after a complete ramp");
      if (level_edges < RampCycles && enable)
        fail("row timing", $sformatf("ramp of %0d cycles with enable high", level_edges));
      if (level_edges < RampCycles && row_done !== 1'b0)
        fail("enable", "row_done after a ramp cut by enable");
      level_edges = 0;
    end

    // ramp goes on
    else if (last_rst === 1'b0 && rst === 1'b0) begin
      if (level_edges >= RampCycles)
        fail("row timing", $sformatf("ramp longer than %0d cycles", RampCycles));
    end

    if (row_done === 1'b1 && !(last_rst === 1'b0 && rst === 1'b1))
      fail("row timing", "row_done away from the end of a ramp");

    last_rst = rst;
    last_rng = rng;
    last_code = code;
    last_code_in = code_in;
    last_enable = enable;
  endtask

  // Row measurement in the macro model

  real row_start;
  real row_out;
  real fit_count;
  real fit_t;
  real fit_v;
  real fit_tt;
  real fit_tv;
  logic [3:0] row_code;
  logic row_range;
  int rows = 0;

  function automatic real row_slope(logic [3:0] selected, logic range_b);
    return BufferGain * (selected + 1) * (range_b ? UnitCurrentA / 4.0 : UnitCurrentA)
        / Capacitance;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic start_row(real t);
    row_start = t;
    row_out = out;
    row_code = code;
    row_range = rng;
    fit_count = 0.0;
    fit_t = 0.0;
    fit_v = 0.0;
    fit_tt = 0.0;
    fit_tv = 0.0;
    if (Supply - vint > ResetBand)
      fail("macro", $sformatf("ramp starts %.3f mV below the supply", (Supply - vint) * 1e3));
  endtask

  task automatic sample_row(real t);
    real since;
    since = t - row_start;
    if (since >= FitStart && since <= FitEnd) begin
      fit_count += 1.0;
      fit_t += since;
      fit_v += out;
      fit_tt += since * since;
      fit_tv += since * out;
    end
  endtask

  task automatic finish_row(real t);
    real duration;
    real expected;
    real swing;
    real fitted;
    logic complete;
    string range_label;

    duration = t - row_start;
    complete = magnitude(duration - RampCycles * ClockNs * 1e-9) < 1e-9;
    expected = row_slope(row_code, row_range);
    swing = row_out - out;
    range_label = row_range ? "B" : "A";
    rows++;
    if (complete)
      covered[row_range ? RowsB : RowsA]++;
    else
      covered[RowsCut]++;

    // swing over the whole ramp
    if (magnitude(swing - expected * duration) > SlopeTolerance * expected * duration + SwingFloor)
      fail("macro", $sformatf("row %0d swings %.3f mV, code %0d range %s gives %.3f mV", rows,
                              swing * 1e3, row_code, range_label,
                              expected * duration * 1e3));

    // fit the falling slope inside the window
    if (duration >= FitEnd) begin
      fitted = (fit_t * fit_v - fit_count * fit_tv) / (fit_count * fit_tt - fit_t * fit_t);
      if (magnitude(fitted - expected) > SlopeTolerance * expected)
        fail("macro", $sformatf("row %0d slope %.3f mV/us, code %0d range %s gives %.3f mV/us",
                                rows, fitted * 1e-3, row_code, range_label, expected * 1e-3));
    end

    if (complete)
      $display("row %0d at %t: code %0d range %s, %.2f mV/us, swing %.2f mV", rows,
               row_start * 1e9, row_code, range_label, fitted * 1e-3, swing * 1e3);
    else
      $display("row %0d at %t: code %0d range %s, cut after %0.0f ns, swing %.2f mV", rows,
               row_start * 1e9, row_code, range_label, duration * 1e9, swing * 1e3);
  endtask

  task automatic measure_edge(real t);
    if (last_rst === 1'b1 && rst === 1'b0)
      start_row(t);
    else if (last_rst === 1'b0) begin
      sample_row(t);
      if (rst === 1'b1)
        finish_row(t);
    end
  endtask

  // Checks after every edge

  always @(posedge clk) begin
    real t;
    t = $realtime * 1e-9;
    #2;
    checks++;
    if (!rst_n) begin
      check_reset_values("rst_n asserted");
      restart_monitors();
    end else begin
      // scoreboard
      if (rst !== ref_rst)
        fail("scoreboard", $sformatf("rst %b, expected %b in the %s", rst, ref_rst,
                                     state_name(present_state())));
      if (code !== ref_code)
        fail("scoreboard", $sformatf("code %0d, expected %0d", code, ref_code));
      if (rng !== ref_rng)
        fail("scoreboard", $sformatf("rng %b, expected %b", rng, ref_rng));
      if (row_done !== ref_done)
        fail("scoreboard", $sformatf("row_done %b, expected %b", row_done, ref_done));

      measure_edge(t);
      monitor_edge();
    end
  end

  // check the asynchronous reset at once
  always @(negedge rst_n) begin
    #1;
    check_reset_values("just after rst_n fell");
    if (last_rst === 1'b0 && monitor_edges > 0)
      covered[ResetMidRamp]++;
  end

  // Stimulus

  int steps = 0;

  task automatic step(string what);
    steps++;
    $display("step %0d at %t: %s", steps, $realtime, what);
  endtask

  // move to the next negedge, clearing frame_start and letting code_in and range_in wander
  task automatic next_cycle();
    @(negedge clk);
    frame_start = 1'b0;
    if (wander) begin
      if ($unsigned($random(seed)) % 6 == 0)
        code_in = $random(seed);
      if ($unsigned($random(seed)) % 50 == 0)
        range_in = $random(seed);
    end
  endtask

  task automatic cycles(int count);
    repeat (count) next_cycle();
  endtask

  // Wait until the next edge will find the reference in a state at an age. At least one cycle
  // passes first, so two calls in a row never land on the same edge.
  task automatic wait_for(int state, int target, string what);
    int waited;
    waited = 0;
    next_cycle();
    while (!(present_state() == state && age == target)) begin
      next_cycle();
      waited++;
      if (waited > WaitLimit) begin
        fail("stimulus", {"never reached ", what});
        return;
      end
    end
  endtask

  task automatic next_rows(int count);
    repeat (count) begin
      wait_for(Ramp, 1, "a ramp");
      wait_for(Ramp, 0, "the next ramp");
    end
  endtask

  task automatic frame(logic range_b);
    frame_start = 1'b1;
    range_in = range_b;
  endtask

  task automatic finish_bench();
    int bin;
    for (bin = 0; bin < BinCount; bin++)
      if (bin != DropIn + Disabled) begin
        $display("covered %0d times: %s", covered[bin], bin_name(bin));
        if (covered[bin] == 0)
          fail("coverage", {"never exercised: ", bin_name(bin)});
      end
    $display("%0d pin timing failures in the macro model", timing_errors);
    failures += timing_errors;
    $display("%0d edges checked, %0d rows measured, %0d steps", checks, rows, steps);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin
    int draw;
    $timeformat(-6, 3, " us", 10);
    for (int bin = 0; bin < BinCount; bin++)
      covered[bin] = 0;
    restart_monitors();

    // power-up and release
    #5 rst_n = 1'b0;
    #20 powered = 1'b1;
    cycles(3);
    rst_n = 1'b1;
    step("rst_n released");
    wander = 1'b1;

    // power-up hold
    step("frame_start with the present range in the power-up hold");
    wait_for(PowerHold, PowerStep, "the power-up hold");
    frame(1'b0);
    step("new range early in the power-up hold");
    wait_for(PowerHold, 3 * PowerStep, "the power-up hold");
    frame(1'b1);
    wait_for(PowerHold, 7 * PowerStep, "the power-up hold");
    frame(1'b1);
    step("new range late in the power-up hold");
    wait_for(PowerHold, 8 * PowerStep, "the power-up hold");
    frame(1'b0);
    next_rows(3);

    // frame starts in rows and holds
    step("frame_start with the present range mid-ramp");
    wait_for(Ramp, 60, "a ramp");
    frame(1'b0);
    next_rows(1);
    step("new range mid-ramp");
    wait_for(Ramp, 80, "a ramp");
    frame(1'b1);
    step("frame_start with the present range in a range hold");
    wait_for(RangeHold, 2 * RangeStep, "the range hold");
    frame(1'b1);
    step("new ranges inside a range hold");
    wait_for(RangeHold, 4 * RangeStep, "the range hold");
    frame(1'b0);
    wait_for(RangeHold, 9 * RangeStep, "the range hold");
    frame(1'b1);
    next_rows(3);
    step("new range inside a plain reset");
    wait_for(PlainReset, 20, "a plain reset");
    frame(1'b0);
    next_rows(2);
    step("frame_start with the present range inside a plain reset");
    wait_for(PlainReset, 30, "a plain reset");
    frame(1'b0);
    next_rows(1);
    step("new range on the edge where a ramp ends");
    wait_for(Ramp, RampCycles - 1, "the end of a ramp");
    frame(1'b1);
    next_rows(1);
    step("frame_start with the present range on the edge where a reset ends");
    wait_for(PlainReset, ResetCycles - 1, "the end of a plain reset");
    frame(1'b1);
    step("new range on the edge where a reset ends");
    wait_for(PlainReset, ResetCycles - 1, "the end of a plain reset");
    frame(1'b0);
    next_rows(2);

    // enable
    step("enable dropped mid-ramp for ten cycles");
    wait_for(Ramp, 120, "a ramp");
    enable = 1'b0;
    cycles(10);
    enable = 1'b1;
    step("enable dropped mid-ramp for one cycle");
    wait_for(Ramp, 30, "a ramp");
    enable = 1'b0;
    next_cycle();
    enable = 1'b1;
    step("enable dropped on the last edge of a ramp");
    wait_for(Ramp, RampCycles - 1, "the end of a ramp");
    enable = 1'b0;
    cycles(5);
    enable = 1'b1;
    step("enable dropped mid-ramp with a new range on the same edge");
    wait_for(Ramp, 90, "a ramp");
    enable = 1'b0;
    frame(1'b1);
    cycles(20);
    enable = 1'b1;
    next_rows(2);
    step("frame_start while disabled in a plain reset");
    wait_for(PlainReset, 5, "a plain reset");
    enable = 1'b0;
    cycles(10);
    frame(1'b1);
    cycles(10);
    frame(1'b0);
    cycles(10);
    enable = 1'b1;
    // The age counts from the rise of rst, and this hold began in the disabled reset above.
    step("enable dropped mid-hold and raised while the hold runs");
    wait_for(RangeHold, ResetCycles + RangeStep, "the range hold");
    enable = 1'b0;
    cycles(2 * RangeStep);
    enable = 1'b1;
    next_rows(1);
    step("enable dropped late in a hold and raised after it");
    wait_for(Ramp, 100, "a ramp");
    frame(1'b1);
    wait_for(RangeHold, 14 * RangeStep, "the range hold");
    enable = 1'b0;
    cycles(RangeHoldCycles - 14 * RangeStep + RangeStep / 2);
    enable = 1'b1;
    next_rows(1);
    step("enable dropped in a plain reset for a hundred cycles");
    wait_for(PlainReset, 25, "a plain reset");
    enable = 1'b0;
    cycles(100);
    enable = 1'b1;
    next_rows(2);

    // asynchronous reset
    step("rst_n asserted mid-ramp");
    wait_for(Ramp, 70, "a ramp");
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    step("new range early in the power-up hold, which must still end on time");
    wait_for(PowerHold, 2 * PowerStep, "the power-up hold");
    frame(1'b1);
    step("enable dropped inside the power-up hold");
    wait_for(PowerHold, 5 * PowerStep, "the power-up hold");
    enable = 1'b0;
    cycles(2 * PowerStep);
    enable = 1'b1;
    next_rows(2);
    step("rst_n asserted in a plain reset");
    wait_for(PlainReset, 10, "a plain reset");
    rst_n = 1'b0;
    next_cycle();
    rst_n = 1'b1;
    step("enable dropped at the end of the power-up hold");
    wait_for(PowerHold, PowerHoldCycles - 10, "the end of the power-up hold");
    enable = 1'b0;
    cycles(5);
    enable = 1'b1;
    next_rows(2);

    // random traffic
    step($sformatf("fixed-seed random traffic for %0d cycles", RandomCycles));
    repeat (RandomCycles) begin
      next_cycle();
      draw = $unsigned($random(seed)) % 3000;
      if (draw < 2)
        frame($random(seed));
      if (enable && draw >= 2997)
        enable = 1'b0;
      else if (!enable && draw < 100)
        enable = 1'b1;
    end
    enable = 1'b1;
    next_rows(2);

    step("end of stimulus");
    finish_bench();
  end

  // stop a run that never ends
  initial begin
    #(CycleLimit * ClockNs);
    fail("watchdog", $sformatf("stimulus still running after %0d cycles", CycleLimit));
    finish_bench();
  end

endmodule
