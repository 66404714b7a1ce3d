// Zebline sequencer testbench
`timescale 1ns / 1ps

module zebline_seq_tb #(
    parameter real RangeSettle = 25e-6,
    parameter real PowerSettle = 20e-6,
    parameter real TrimSettle = 20e-6
);

`include "zebline_holds.svh"

  localparam int ResetCycles = 50;
  localparam int RampCycles = 200;
  localparam real ClockNs = 20.0;
  localparam int RandomCycles = 40000;
  localparam int CycleLimit = 1000000;
  localparam int WaitLimit = 20000;
  localparam int CalibrationLimit = 60000;
  localparam int ShownFailures = 40;
  localparam int Seed = 7411;

  // Place the directed steps by twentieths of the power-up hold, fifteenths of the range hold
  // and tenths of the trim hold, so that the bench runs unchanged with short holds.
  localparam int PowerStep = PowerHoldCycles / 20;
  localparam int RangeStep = RangeHoldCycles / 15;
  localparam int TrimStep = TrimHoldCycles / 10;

  // macro model figures
  localparam real Supply = 1.8;
  localparam real Capacitance = 50e-12;
  localparam real BufferGain = 0.98;
  localparam real NominalSlope = BufferGain * 16 * 390e-9 / Capacitance;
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
  localparam int TrimHold = 5;

  // calibration
  localparam int TargetHalfClocks = 210;
  localparam int TrimNominal = 119;
  localparam int AutoZeroCycles = 60;
  localparam int SelectCycles = 5;
  localparam int PairResetCycles = 50;
  localparam int CutResetCycles = SelectCycles + AutoZeroCycles + 2 > ResetCycles
                                  ? SelectCycles + AutoZeroCycles + 2 : ResetCycles;
  localparam real HalfClockNs = ClockNs / 2.0;
  localparam real TargetSlope = 125e3;
  localparam int EntryHold = RangeHoldCycles > TrimHoldCycles ? RangeHoldCycles : TrimHoldCycles;

  // Each edge of the clock samples the trip through two flops, and the row ends one rising
  // edge after both counts have stopped, on the fourth rising edge after the trip.
  localparam int TripEdges = 4;

  // reference calibration phases
  localparam int CalIdle = 0;
  localparam int CalHold = 1;
  localparam int CalFirst = 2;
  localparam int CalBetween = 3;
  localparam int CalSecond = 4;
  localparam int CalLoad = 5;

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
  localparam int CalPowerUp = 30;
  localparam int CalEntryFromB = 31;
  localparam int CalExitToB = 32;
  localparam int CalPairCut = 33;
  localparam int CalReqInRow = 34;
  localparam int CalReqInSearch = 35;
  localparam int CalFrameInSearch = 36;
  localparam int CalRangeInSearch = 37;
  localparam int CalFirstNoTrip = 38;
  localparam int CalTrimZero = 39;
  localparam int CalTrimFull = 40;
  localparam int CalSecondNoTrip = 41;
  localparam int CalConverged = 42;
  localparam int CalForcedLapse = 43;
  localparam int CalForcedAbort = 44;
  localparam int CalExitRetrim = 45;
  localparam int CalExitSameTrim = 46;
  localparam int BinCount = 47;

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
  logic cal_req = 1'b0;
  logic trim_force = 1'b1;
  logic [7:0] trim_in = 8'(TrimNominal);
  logic comparator_alive = 1'b1;
  logic [7:0] trim;
  logic cal_en;
  logic cal_az;
  logic [1:0] cal_sel;
  logic cal_done;
  logic cal_err;
  logic macro_trip;
  logic cal_trip;
  real untrimmed_slope = NominalSlope;
  real vint;
  real out;
  int timing_errors;

  // A dead comparator never trips.
  assign cal_trip = macro_trip & comparator_alive;

  zebline_seq dut (
      .clk, .rst_n, .enable, .code_in, .range_in, .frame_start,
      .rst, .code, .rng, .row_done,
      .cal_req, .cal_trip, .trim_force, .trim_in,
      .trim, .cal_en, .cal_az, .cal_sel, .cal_done, .cal_err
  );

  zebline_macro_model #(
      .Supply(Supply), .Capacitance(Capacitance), .BufferGain(BufferGain),
      .RangeSettle(RangeSettle), .PowerSettle(PowerSettle), .TrimSettle(TrimSettle)
  ) macro (
      .powered, .check_timing(rst_n), .rst, .code, .rng, .vint, .out, .timing_errors,
      .untrimmed_slope, .trim, .check_trim(!trim_force), .cal_en, .cal_az, .cal_sel,
      .cal_trip(macro_trip)
  );

  always #(ClockNs / 2) clk = ~clk;

  int failures = 0;
  int checks = 0;
  int seed = Seed;
  int covered[BinCount];
  int bin_checks[BinCount];
  int active_bin = -1;
  logic wander = 1'b0;

  function automatic string state_name(int state);
    case (state)
      PowerHold: return "power-up hold";
      RangeHold: return "range hold";
      PlainReset: return "plain reset";
      Ramp: return "ramp";
      Disabled: return "disabled state";
      TrimHold: return "trim hold";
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
      CalPowerUp: return "calibration after the power-up hold";
      CalEntryFromB: return "calibration entered from range B";
      CalExitToB: return "calibration left into range B";
      CalPairCut: return "pair cut by enable between the auto-zero and the second trip";
      CalReqInRow: return "cal_req during a row";
      CalReqInSearch: return "cal_req during the search";
      CalFrameInSearch: return "frame_start with the presented range during the search";
      CalRangeInSearch: return "range change during the search";
      CalFirstNoTrip: return "first row of a pair without a trip";
      CalTrimZero: return "search ending at trim 0";
      CalTrimFull: return "search ending at trim 255";
      CalSecondNoTrip: return "second row of a pair without a trip";
      CalConverged: return "calibrated slope within the search's quantization";
      CalForcedLapse: return "request lapsed with the trim forced";
      CalForcedAbort: return "calibration dropped by forcing the trim";
      CalExitRetrim: return "calibration left with a new trim";
      CalExitSameTrim: return "calibration left with the last trial";
      default: return "unknown bin";
    endcase
  endfunction

  // count a check of the directed case that runs
  task automatic count_check();
    if (active_bin >= 0)
      bin_checks[active_bin]++;
  endtask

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

  // reference calibration
  int ref_phase;
  int cal_age;
  int ref_step;
  int first_half;
  logic [7:0] ref_trim;
  logic ref_keep;
  logic ref_failed;
  logic ref_request;
  logic ref_cal_en;
  logic ref_az;
  logic [1:0] ref_sel;
  logic ref_cal_done;
  logic ref_cal_err;
  logic judge_trim;

  // the present calibration row's start and trip, from the pin that the sequencer sees
  real fall_time;
  real trip_time;
  int trip_edges;

  function automatic int present_state();
    if (ref_disabled)
      return Disabled;
    if (!ref_rst)
      return Ramp;
    return hold_kind == TrimHold ? PlainReset : hold_kind;
  endfunction

  task automatic extend_hold(int end_edge, int kind);
    if (end_edge >= fall_at) begin
      fall_at = end_edge;
      hold_kind = kind;
    end
  endtask

  // Half-clocks from the fall of rst to the trip, counting every clock edge between them.
  function automatic int half_clocks(real trip_at);
    return int'($ceil((trip_at - fall_time) / HalfClockNs)) - 1;
  endfunction

  // A trip within a picosecond of a clock edge has no one count, so the stimulus avoids it.
  task automatic check_trip_apart(real trip_at);
    real halves;
    halves = (trip_at - fall_time) / HalfClockNs;
    if (halves - $floor(halves) < 1e-4 || $ceil(halves) - halves < 1e-4)
      fail("stimulus", $sformatf("trip %.4f ns after the fall of rst, at a clock edge",
                                 halves * HalfClockNs));
  endtask

  task automatic reference_edge();
    int state;
    int remaining_now;
    int phase_before;
    logic was_high;
    logic would_fall;
    logic calibrating;
    logic leaving;
    logic busy;
    logic tripped;
    logic row_start;
    logic starting;
    logic [7:0] kept;
    logic [7:0] loaded;
    logic trim_at_end;
    real now;

    now = $realtime;
    edge_count++;
    state = present_state();
    was_high = ref_rst;
    phase_before = ref_phase;
    calibrating = ref_phase != CalIdle;
    would_fall = ref_rst && enable && edge_count >= fall_at;
    starting = 1'b0;

    // A load edge keeps or drops the bit on trial and tries the next one, or ends the search.
    kept = ref_keep ? ref_trim : ref_trim & ~(8'd1 << ref_step);
    trim_at_end = kept == 8'd0 || kept == 8'd255;
    leaving = ref_phase == CalLoad && (ref_failed || ref_step == 0);
    if (ref_failed || (ref_step == 0 && trim_at_end))
      loaded = 8'(TrimNominal);
    else if (ref_step == 0)
      loaded = kept;
    else
      loaded = kept | (8'd1 << (ref_step - 1));
    busy = calibrating && !leaving && !trim_force;

    // count the synchroniser's edges since the trip
    if (!ref_rst && trip_time >= 0.0 && trip_time < now)
      trip_edges++;
    tripped = calibrating && !ref_rst && trip_edges >= TripEdges;

    // count the cases that this edge covers
    if (!calibrating) begin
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
      if (cal_req && !ref_rst)
        covered[CalReqInRow]++;
    end else begin
      if (frame_start)
        covered[range_in != ref_pending ? CalRangeInSearch : CalFrameInSearch]++;
      if (cal_req)
        covered[CalReqInSearch]++;
    end

    // latch the range
    if (frame_start)
      ref_pending = range_in;
    ref_done = 1'b0;

    // End the ramp or cut it. A calibration row also ends at its trip, and forcing the trim
    // cuts it.
    if (!ref_rst) begin
      if (!enable || (calibrating && trim_force)) begin
        ref_rst = 1'b1;
        ref_done = !calibrating && edge_count == ramp_end;
        fall_at = edge_count + (calibrating && !trim_force ? CutResetCycles : ResetCycles)
                  + (enable ? 1 : 0);
        hold_kind = PlainReset;
      end else if (calibrating && (tripped || edge_count == ramp_end)) begin
        ref_rst = 1'b1;
        fall_at = edge_count + PairResetCycles;
        hold_kind = PlainReset;
      end else if (edge_count == ramp_end) begin
        ref_rst = 1'b1;
        ref_done = 1'b1;
        fall_at = edge_count + ResetCycles;
        hold_kind = PlainReset;
      end
    end

    // Apply a new range only on an edge that finds rst already high, never on the edge that
    // raises it, and never inside a calibration.
    if (was_high && !busy && ref_pending != ref_rng) begin
      ref_rng = ref_pending;
      if (!calibrating && hold_kind == PowerHold)
        covered[edge_count + RangeHoldCycles > fall_at ? PowerHoldExtended : PowerHoldKept]++;
      if (!calibrating && hold_kind == RangeHold)
        covered[RangeHoldRestarted]++;
      if (leaving && ref_rng)
        covered[CalExitToB]++;
      extend_hold(edge_count + RangeHoldCycles, RangeHold);
    end

    remaining_now = fall_at - edge_count;
    if (ref_rst) begin
      // follow enable
      if (!enable)
        ref_disabled = 1'b1;
      else if (ref_disabled) begin
        ref_disabled = 1'b0;
        if (!calibrating)
          covered[edge_count + ResetCycles >= fall_at ? ReenableAfterHold : ReenableInHold]++;
        extend_hold(edge_count + (calibrating && !trim_force ? CutResetCycles : ResetCycles),
                    PlainReset);
      end
      remaining_now = fall_at - edge_count;

      // hold reset after a trim change
      if (ref_phase == CalLoad && !trim_force && loaded != ref_trim)
        extend_hold(edge_count + TrimHoldCycles, TrimHold);

      // A row start takes a pending request, which runs unless the trim is forced.
      row_start = was_high && enable && edge_count >= fall_at && !calibrating;
      starting = row_start && ref_request && !trim_force;
      if (row_start && ref_request && trim_force)
        covered[CalForcedLapse]++;

      // end the reset, enter a calibration, or load the code on an edge that finds rst high
      if (starting) begin
        if (ref_rng)
          covered[CalEntryFromB]++;
        if (hold_kind == PowerHold)
          covered[CalPowerUp]++;
        extend_hold(edge_count + (ref_rng ? EntryHold : TrimHoldCycles), TrimHold);
        ref_rng = 1'b0;
        ref_code = 4'd15;
      end else if (was_high && enable && edge_count >= fall_at) begin
        ref_rst = 1'b0;
        ramp_end = edge_count + RampCycles;
        fall_time = now;
        trip_time = -1.0;
        trip_edges = 0;
      end else if (was_high)
        ref_code = busy ? 4'd15 : code_in;
    end else
      row_start = 1'b0;
    ref_request = cal_req || (ref_request && !row_start);

    // calibration steps
    if (trim_force) begin
      ref_trim = trim_in;
      if (calibrating) begin
        covered[CalForcedAbort]++;
        ref_phase = CalIdle;
        ref_cal_en = 1'b0;
        ref_az = 1'b0;
        ref_sel = 2'b00;
        ref_cal_done = 1'b1;
      end
    end else if (starting) begin
      ref_phase = CalHold;
      ref_step = 7;
      ref_trim = 8'd128;
      ref_keep = 1'b0;
      ref_failed = 1'b0;
      ref_cal_en = 1'b1;
      ref_cal_done = 1'b0;
      ref_cal_err = 1'b0;
      judge_trim = 1'b0;
    end else begin
      case (phase_before)
        CalHold: begin
          if (!enable && ref_az)
            covered[CalPairCut]++;
          ref_az = enable && remaining_now >= SelectCycles + 2
                   && remaining_now <= SelectCycles + AutoZeroCycles + 1;
          ref_sel = {1'b0, enable && remaining_now <= SelectCycles};
          if (was_high && !ref_rst)
            ref_phase = CalFirst;
        end
        CalFirst, CalBetween, CalSecond: begin
          if (!enable) begin
            covered[CalPairCut]++;
            ref_phase = CalHold;
            ref_sel = 2'b00;
          end else if (phase_before == CalFirst && tripped) begin
            check_trip_apart(trip_time);
            first_half = half_clocks(trip_time);
            ref_phase = CalBetween;
            ref_sel = 2'b11;
          end else if (phase_before == CalFirst && edge_count == ramp_end) begin
            covered[CalFirstNoTrip]++;
            ref_failed = 1'b1;
            ref_phase = CalLoad;
            ref_sel = 2'b00;
          end else if (phase_before == CalBetween && was_high && !ref_rst)
            ref_phase = CalSecond;
          else if (phase_before == CalSecond && (tripped || edge_count == ramp_end)) begin
            if (!tripped)
              covered[CalSecondNoTrip]++;
            else
              check_trip_apart(trip_time);
            ref_keep = !tripped || half_clocks(trip_time) - first_half > TargetHalfClocks;
            ref_phase = CalLoad;
            ref_sel = 2'b00;
          end
        end
        CalLoad: begin
          if (leaving)
            covered[loaded != ref_trim ? CalExitRetrim : CalExitSameTrim]++;
          ref_trim = loaded;
          ref_keep = 1'b0;
          if (leaving) begin
            ref_phase = CalIdle;
            ref_cal_en = 1'b0;
            ref_cal_done = 1'b1;
            ref_cal_err = ref_failed || trim_at_end;
            if (!ref_failed && trim_at_end)
              covered[kept == 8'd0 ? CalTrimZero : CalTrimFull]++;
            judge_trim = !ref_cal_err;
          end else begin
            ref_step--;
            ref_phase = CalHold;
          end
        end
        default: ;
      endcase
    end

    age = (ref_rst != was_high) ? 0 : age + 1;
    cal_age = (ref_phase != phase_before) ? 0 : cal_age + 1;
    code_in_before = code_in;
  endtask

  // note the first trip of a calibration row
  always @(posedge cal_trip)
    if (ref_rst === 1'b0 && ref_phase != CalIdle && trip_time < 0.0)
      trip_time = $realtime;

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
      ref_phase = CalIdle;
      cal_age = 0;
      ref_step = 0;
      first_half = 0;
      ref_trim = 8'(TrimNominal);
      ref_keep = 1'b0;
      ref_failed = 1'b0;
      ref_request = 1'b1;
      ref_cal_en = 1'b0;
      ref_az = 1'b0;
      ref_sel = 2'b00;
      ref_cal_done = 1'b0;
      ref_cal_err = 1'b0;
      judge_trim = 1'b0;
      fall_time = 0.0;
      trip_time = -1.0;
      trip_edges = 0;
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
  logic last_cal_en;
  logic [7:0] last_trim;
  int trim_changed_at;
  logic forced_since_change;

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
    last_cal_en = 1'b0;
    last_trim = 8'(TrimNominal);
    trim_changed_at = -TrimHoldCycles;
    forced_since_change = 1'b0;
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
    if (trim !== 8'(TrimNominal) || cal_en !== 1'b0 || cal_az !== 1'b0 || cal_sel !== 2'b00
        || cal_done !== 1'b0 || cal_err !== 1'b0)
      fail("reset", $sformatf("%s, trim %0d cal_en %b cal_az %b cal_sel %b cal_done %b cal_err %b",
                               when, trim, cal_en, cal_az, cal_sel, cal_done, cal_err));
  endtask

  task automatic monitor_edge();
    int n;
    logic calibrating;
    n = ++monitor_edges;
    level_edges++;
    calibrating = cal_en === 1'b1 || last_cal_en === 1'b1;

    // note trim changes, and whether the trim was forced since
    if (trim !== last_trim) begin
      trim_changed_at = n;
      forced_since_change = trim_force;
    end else if (trim_force)
      forced_since_change = 1'b1;

    // a calibration runs in range A at code 15, and only one state shows at a time
    if (cal_en === 1'b1 && last_cal_en === 1'b1 && (code !== 4'd15 || rng !== 1'b0))
      fail("calibration", $sformatf("code %0d range %b while calibrating", code, rng));
    if (cal_en === 1'b1 && cal_done === 1'b1)
      fail("calibration", "cal_en and cal_done both high");
    if (cal_err === 1'b1 && (cal_done !== 1'b1 || (!forced_since_change && trim !== 8'(TrimNominal))))
      fail("calibration", $sformatf("cal_err with cal_done %b and trim %0d", cal_done, trim));
    count_check();

    // enable low holds rst high
    if (enable && !last_enable)
      enabled_at = n;
    if (!enable && rst !== 1'b1)
      fail("enable", "rst is not high after an edge that sees enable low");

    // code follows code_in on every edge that finds rst high and leaves it high
    if (!calibrating && last_rst === 1'b1 && rst === 1'b1 && code !== code_in)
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
      if (!forced_since_change && n < trim_changed_at + TrimHoldCycles)
        fail("trim hold", $sformatf("ramp %0d cycles after the trim changed", n - trim_changed_at));
      if (!calibrating && code !== last_code_in)
        fail("code", $sformatf("code %0d at the ramp, code_in %0d one clock before", code,
                                 last_code_in));
      ramp_seen = 1'b1;
      level_edges = 0;
    end

    // rst rises
    else if (last_rst === 1'b0 && rst === 1'b1) begin
      if (!calibrating && level_edges == RampCycles && row_done !== 1'b1)
        fail("row timing", "no row_done after a complete ramp");
      if (!calibrating && level_edges < RampCycles && enable)
        fail("row timing", $sformatf("ramp of %0d cycles with enable high", level_edges));
      if ((calibrating || level_edges < RampCycles) && row_done !== 1'b0)
        fail("enable", "row_done after a ramp cut by enable or a calibration row");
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
    last_cal_en = cal_en;
    last_trim = trim;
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
  logic [7:0] row_trim;
  real row_untrimmed;
  logic row_calibrating;
  logic row_judged;
  int rows = 0;
  real forced_trim_at = -1.0;

  function automatic real gain(logic [7:0] setting);
    return 0.70 + setting * 0.75 / 255.0;
  endfunction

  // the slope at out of a code and range, from the untrimmed code-15 slope and the trim
  function automatic real row_slope(logic [3:0] selected, logic range_b);
    return row_untrimmed * gain(row_trim) * (selected + 1) / 16.0 / (range_b ? 4.0 : 1.0);
  endfunction

  // Rows that start while the model's bias still settles from a forced trim are not judged.
  always @(trim)
    if (trim_force === 1'b1)
      forced_trim_at = $realtime * 1e-9;

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic start_row(real t);
    row_start = t;
    row_out = out;
    row_code = code;
    row_range = rng;
    row_trim = trim;
    row_untrimmed = untrimmed_slope;
    row_calibrating = cal_en === 1'b1;
    row_judged = forced_trim_at < 0.0 || t - forced_trim_at >= TrimSettle;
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
    real error;
    real step;
    logic complete;
    string range_label;

    duration = t - row_start;
    complete = magnitude(duration - RampCycles * ClockNs * 1e-9) < 1e-9;
    expected = row_slope(row_code, row_range);
    swing = row_out - out;
    range_label = row_range ? "B" : "A";
    fitted = 0.0;
    rows++;
    if (row_calibrating)
      ;
    else if (complete)
      covered[row_range ? RowsB : RowsA]++;
    else
      covered[RowsCut]++;

    // swing over the whole ramp
    if (row_judged && magnitude(swing - expected * duration)
        > SlopeTolerance * expected * duration + SwingFloor)
      fail("macro", $sformatf("row %0d swings %.3f mV, code %0d range %s gives %.3f mV", rows,
                              swing * 1e3, row_code, range_label,
                              expected * duration * 1e3));

    // fit the falling slope inside the window
    if (duration >= FitEnd) begin
      fitted = (fit_t * fit_v - fit_count * fit_tv) / (fit_count * fit_tt - fit_t * fit_t);
      if (row_judged && magnitude(fitted - expected) > SlopeTolerance * expected)
        fail("macro", $sformatf("row %0d slope %.3f mV/us, code %0d range %s gives %.3f mV/us",
                                rows, fitted * 1e-3, row_code, range_label, expected * 1e-3));
    end

    // The first whole code-15 row of range A after a calibration must lie within the search's
    // quantization of the target: a count either way, and one trim step low.
    if (judge_trim && complete && !row_calibrating && row_code == 4'd15 && !row_range) begin
      judge_trim = 1'b0;
      covered[CalConverged]++;
      count_check();
      error = fitted / TargetSlope - 1.0;
      step = 0.75 / 255.0 / gain(row_trim);
      $display("calibrated row %0d: untrimmed %.2f mV/us, trim %0d, %.3f mV/us, %+.3f %%", rows,
               row_untrimmed * 1e-3, row_trim, fitted * 1e-3, error * 100.0);
      if (error > 1.0 / (TargetHalfClocks - 1) + SlopeTolerance / 10.0
          || error < -(1.0 / (TargetHalfClocks - 1) + step + SlopeTolerance / 10.0))
        fail("calibration", $sformatf("calibrated slope %.3f mV/us at trim %0d", fitted * 1e-3,
                                      row_trim));
    end

    if (row_calibrating)
      $display("calibration row %0d at %t: trim %0d, ended after %0.0f ns, swing %.2f mV", rows,
               row_start * 1e9, row_trim, duration * 1e9, swing * 1e3);
    else if (complete && !row_judged)
      $display("row %0d at %t: code %0d range %s, trim %0d forced while its bias settles, not judged",
               rows, row_start * 1e9, row_code, range_label, row_trim);
    else if (complete)
      $display("row %0d at %t: code %0d range %s, trim %0d, untrimmed %.3f mV/us, %.3f mV/us, swing %.3f mV",
               rows, row_start * 1e9, row_code, range_label, row_trim, row_untrimmed * 1e-3,
               fitted * 1e-3, swing * 1e3);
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
      if (trim !== ref_trim)
        fail("scoreboard", $sformatf("trim %0d, expected %0d", trim, ref_trim));
      if (cal_en !== ref_cal_en || cal_az !== ref_az || cal_sel !== ref_sel)
        fail("scoreboard", $sformatf("cal_en %b cal_az %b cal_sel %b, expected %b %b %b", cal_en,
                                     cal_az, cal_sel, ref_cal_en, ref_az, ref_sel));
      if (cal_done !== ref_cal_done || cal_err !== ref_cal_err)
        fail("scoreboard", $sformatf("cal_done %b cal_err %b, expected %b %b", cal_done, cal_err,
                                     ref_cal_done, ref_cal_err));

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
    cal_req = 1'b0;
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

  // Calibration stimulus

  task automatic begin_bin(int bin, string what);
    active_bin = bin;
    step(what);
  endtask

  task automatic request();
    cal_req = 1'b1;
  endtask

  // wait until the next edge will find the reference calibration in a phase at an age
  task automatic wait_phase(int phase, int target, string what);
    int waited;
    waited = 0;
    next_cycle();
    while (!(ref_phase == phase && cal_age == target)) begin
      next_cycle();
      waited++;
      if (waited > CalibrationLimit) begin
        fail("stimulus", {"never reached ", what});
        return;
      end
    end
  endtask

  // wait until the auto-zero has run for some cycles
  task automatic wait_auto_zero(int target);
    int waited;
    waited = 0;
    next_cycle();
    while (!(ref_phase == CalHold && ref_az)) begin
      next_cycle();
      waited++;
      if (waited > CalibrationLimit) begin
        fail("stimulus", "never reached the auto-zero");
        return;
      end
    end
    cycles(target);
  endtask

  // wait for a calibration to start, if none runs, and then to end
  task automatic wait_calibration(string what);
    int waited;
    waited = 0;
    while (ref_phase == CalIdle && waited < WaitLimit) begin
      next_cycle();
      waited++;
    end
    while (ref_phase != CalIdle && waited < CalibrationLimit) begin
      next_cycle();
      waited++;
    end
    if (ref_phase != CalIdle || !ref_cal_done)
      fail("stimulus", {"no calibration ended: ", what});
    else
      $display("calibration ended at %t: trim %0d, cal_err %b", $realtime, ref_trim,
               ref_cal_err);
  endtask

  // calibrate at an untrimmed slope, asked for mid-row, and judge the next rows
  task automatic calibrate_at(real slope, int bin);
    begin_bin(bin, $sformatf("calibration at an untrimmed slope of %.2f mV/us, %s",
                             slope * 1e-3, bin_name(bin)));
    wait_for(Ramp, 40, "a ramp");
    untrimmed_slope = slope;
    next_rows(1);
    wait_for(Ramp, 60, "a ramp");
    request();
    wait_calibration("converging search");
    next_rows(2);
  endtask

  task automatic finish_bench();
    int bin;
    for (bin = 0; bin < BinCount; bin++)
      if (bin != DropIn + Disabled) begin
        if (bin >= CalPowerUp)
          $display("covered %0d times, %0d checks: %s", covered[bin], bin_checks[bin],
                   bin_name(bin));
        else
          $display("covered %0d times: %s", covered[bin], bin_name(bin));
        if (covered[bin] == 0)
          fail("coverage", {"never exercised: ", bin_name(bin)});
        if (bin >= CalPowerUp && bin_checks[bin] == 0)
          fail("coverage", {"no check in its directed case: ", bin_name(bin)});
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
    for (int bin = 0; bin < BinCount; bin++) begin
      covered[bin] = 0;
      bin_checks[bin] = 0;
    end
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

    // Calibration, with the trim no longer forced
    wander = 1'b0;
    code_in = 4'd15;
    range_in = 1'b0;
    frame(1'b0);
    next_rows(2);

    begin_bin(CalPowerUp, "calibration after the power-up hold");
    untrimmed_slope = 0.95 * 121e3;
    trim_force = 1'b0;
    wait_for(Ramp, 70, "a ramp");
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    wait_calibration("power-up search");
    next_rows(2);

    calibrate_at(0.9 * 108e3, CalConverged);
    calibrate_at(108e3, CalConverged);
    calibrate_at(121e3, CalConverged);
    calibrate_at(1.1 * 121e3, CalConverged);
    calibrate_at(136e3, CalConverged);
    calibrate_at(1.1 * 136e3, CalConverged);

    begin_bin(CalReqInRow, "cal_req mid-row waits for the row's end");
    wait_for(Ramp, 100, "a ramp");
    request();
    wait_calibration("search asked for mid-row");
    next_rows(1);

    begin_bin(CalEntryFromB, "calibration entered from range B");
    wait_for(Ramp, 30, "a ramp");
    frame(1'b1);
    next_rows(2);
    wait_for(Ramp, 50, "a ramp");
    request();
    wait_phase(CalHold, TrimStep, "the first trim hold");
    begin_bin(CalFrameInSearch, "frame_start with the presented range during the search");
    frame(1'b1);
    wait_phase(CalFirst, 20, "a first row");
    frame(1'b1);
    begin_bin(CalRangeInSearch, "range changes during the search");
    wait_phase(CalSecond, 30, "a second row");
    frame(1'b0);
    wait_phase(CalBetween, 10, "the reset between rows");
    frame(1'b1);
    begin_bin(CalReqInSearch, "cal_req during the search runs another after it");
    wait_phase(CalHold, 2 * TrimStep, "a trim hold");
    request();
    begin_bin(CalExitToB, "calibration left into range B");
    wait_calibration("search entered from range B");
    wait_calibration("search asked for during the last");
    next_rows(2);
    frame(1'b0);
    next_rows(3);

    begin_bin(CalPairCut, "pairs cut by enable between the auto-zero and the second trip");
    wait_for(Ramp, 50, "a ramp");
    request();
    wait_auto_zero(5);
    enable = 1'b0;
    cycles(3);
    enable = 1'b1;
    wait_phase(CalFirst, 10, "a first row");
    enable = 1'b0;
    cycles(5);
    enable = 1'b1;
    wait_phase(CalBetween, 20, "the reset between rows");
    enable = 1'b0;
    cycles(3);
    enable = 1'b1;
    wait_phase(CalSecond, 30, "a second row");
    enable = 1'b0;
    next_cycle();
    enable = 1'b1;
    wait_calibration("search with cut pairs");
    next_rows(2);

    begin_bin(CalFirstNoTrip, "a dead comparator ends the search with cal_err");
    comparator_alive = 1'b0;
    wait_for(Ramp, 50, "a ramp");
    request();
    wait_calibration("search with a dead comparator");
    comparator_alive = 1'b1;
    next_rows(2);

    calibrate_at(250e3, CalTrimZero);
    calibrate_at(60e3, CalTrimFull);
    calibrate_at(70e3, CalSecondNoTrip);

    begin_bin(CalForcedLapse, "a request lapses while the trim is forced");
    wait_for(Ramp, 50, "a ramp");
    trim_force = 1'b1;
    trim_in = 8'd77;
    request();
    next_rows(2);
    wait_for(PlainReset, 10, "a plain reset");
    trim_in = 8'd200;
    next_rows(2);
    begin_bin(CalForcedAbort, "forcing the trim drops a running search");
    trim_force = 1'b0;
    wait_for(Ramp, 50, "a ramp");
    request();
    wait_phase(CalSecond, 25, "a second row");
    trim_force = 1'b1;
    trim_in = 8'(TrimNominal);
    cycles(5);
    trim_force = 1'b0;
    next_rows(2);
    calibrate_at(121e3, CalExitRetrim);
    calibrate_at(108e3, CalExitSameTrim);
    active_bin = -1;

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
