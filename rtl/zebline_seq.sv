// Zebline row sequencer

`timescale 1ns / 1ps

module zebline_seq #(
    parameter int TargetHalfClocks = 210,
    parameter int TrimBits = 8,
    parameter int TrimNominal = 119,
    parameter int AutoZeroCycles = 60,
    parameter int SelectCycles = 5,
    parameter int PairResetCycles = 50
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                enable,
    input  logic [3:0]          code_in,
    input  logic                range_in,
    input  logic                frame_start,
    output logic                rst,
    output logic [3:0]          code,
    output logic                rng,
    output logic                row_done,
    input  logic                cal_req,
    input  logic                cal_trip,
    input  logic                trim_force,
    input  logic [TrimBits-1:0] trim_in,
    output logic [TrimBits-1:0] trim,
    output logic                cal_en,
    output logic                cal_az,
    output logic [1:0]          cal_sel,
    output logic                cal_done,
    output logic                cal_err
);

`include "zebline_holds.svh"

  localparam int ResetCycles = 50;

  // A pair cut by enable repeats from a whole auto-zero, so its reset covers one.
  localparam int ZeroingCycles = SelectCycles + AutoZeroCycles + 2;
  localparam int CutResetCycles = ZeroingCycles > ResetCycles ? ZeroingCycles : ResetCycles;
  localparam int RampCycles = 200;
  localparam int EntryHold = RangeHoldCycles > TrimHoldCycles ? RangeHoldCycles : TrimHoldCycles;
  localparam int LongestHold = PowerHoldCycles > EntryHold ? PowerHoldCycles : EntryHold;

  // Size the count for the ramp too, because short holds would truncate it.
  localparam int LongestCount = LongestHold > RampCycles ? LongestHold : RampCycles;
  localparam int CountBits = $clog2(LongestCount + 1);

  typedef logic [CountBits-1:0] count_t;

  // calibration widths
  localparam int EdgeBits = $clog2(RampCycles + 1);
  localparam int HalfBits = EdgeBits + 1;
  localparam int StepBits = $clog2(TrimBits);

  typedef logic [TrimBits-1:0] trim_t;
  typedef enum logic [2:0] {Idle, Hold, First, Between, Second, Load} phase_t;

  // Cycles left in the present reset or ramp, less one
  count_t remaining;
  logic range_next;
  logic cal_pending;

  // calibration registers, on the gated clock
  phase_t phase;
  logic [StepBits-1:0] step;
  logic keep;
  logic failed;
  logic [HalfBits-1:0] first_count;
  logic [EdgeBits-1:0] rising_count;
  logic [EdgeBits-1:0] falling_count;
  logic [EdgeBits-1:0] falling_held;
  logic [2:0] trip_rising;
  logic [1:0] trip_falling;

  // decode the calibration state
  logic calibrating;
  logic trip_seen;
  logic [HalfBits-1:0] half_count;
  logic signed [HalfBits+1:0] difference;
  trim_t kept;
  trim_t trim_next;
  logic at_end;
  logic leaving;
  logic retrim;
  logic busy;
  int trim_floor;

  assign calibrating = phase != Idle;

  // End a row one rising edge after both counts have stopped, so that the falling count
  // reaches the sum through a register of its own and no half-cycle path carries the adder.
  assign trip_seen = trip_rising[2];
  assign half_count = HalfBits'(rising_count) + HalfBits'(falling_held);
  assign difference = $signed({2'b00, half_count}) - $signed({2'b00, first_count});

  // work out the trim that a load edge sets
  always_comb begin
    kept = keep ? trim : trim & ~(trim_t'(1) << step);
    at_end = kept == '0 || kept == '1;
    leaving = phase == Load && (failed || step == 0);
    if (failed || (step == 0 && at_end))
      trim_next = trim_t'(TrimNominal);
    else if (step == 0)
      trim_next = kept;
    else
      trim_next = kept | (trim_t'(1) << (step - 1'b1));
  end

  assign retrim = phase == Load && !trim_force && trim_next != trim;
  assign trim_floor = retrim ? TrimHoldCycles - 1 : 0;

  // A calibration holds range A and code 15 until the edge that leaves it.
  assign busy = calibrating && !leaving && !trim_force;

  // pick the range of a frame start seen on this edge
  logic range_now;
  assign range_now = busy ? rng : (frame_start ? range_in : range_next);

  logic [3:0] code_next;
  assign code_next = busy ? 4'd15 : code_in;

  // find the edges that would start a row and the one that starts a calibration
  logic row_starts;
  logic start;
  assign row_starts = rst && enable && remaining == 0 && range_now == rng && !calibrating;
  assign start = row_starts && cal_pending && !trim_force;

  function automatic count_t at_least(count_t value, int floor);
    return (value > count_t'(floor)) ? value : count_t'(floor);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_pending <= 1'b1;
      rst <= 1'b1;
      code <= 4'd0;
      rng <= 1'b0;
      range_next <= 1'b0;
      row_done <= 1'b0;
      // Count one edge more than the hold, because the release falls anywhere in a cycle.
      remaining <= count_t'(PowerHoldCycles);
    end else begin
      row_done <= 1'b0;
      if (frame_start)
        range_next <= range_in;

      // A request waits for the next row start, where it runs or, with the trim forced, lapses.
      cal_pending <= cal_req || (cal_pending && !row_starts);

      if (!rst) begin
        // Raise rst alone at the end or cut of a ramp. The drive steers the array by the code
        // at once while rst is low, so the code and a new range wait for the next edge.
        if (!enable || (calibrating && trim_force)) begin
          // Load a whole reset, not one less, because the count starts again only on the edge
          // that sees enable high.
          rst <= 1'b1;
          row_done <= remaining == 0 && !calibrating;
          remaining <= count_t'(calibrating && !trim_force ? CutResetCycles : ResetCycles);
        end else if (calibrating && (trip_seen || remaining == 0)) begin
          // end a calibration row at its trip
          rst <= 1'b1;
          remaining <= count_t'(PairResetCycles - 1);
        end else if (remaining == 0) begin
          rst <= 1'b1;
          row_done <= 1'b1;
          remaining <= count_t'(ResetCycles - 1);
        end else
          remaining <= remaining - 1'b1;
      end else if (range_now != rng) begin
        // Restart the range hold when the range changes. This edge is counted first, so a
        // longer hold that runs keeps its own end.
        rng <= range_now;
        code <= code_in;
        remaining <= at_least(at_least(remaining - count_t'(remaining != 0), RangeHoldCycles - 1),
                              trim_floor);
      end else if (!enable) begin
        // hold reset, keeping any hold that runs
        code <= code_next;
        remaining <= at_least(at_least(remaining - count_t'(remaining != 0),
                                       calibrating && !trim_force ? CutResetCycles : ResetCycles),
                              trim_floor);
      end else if (start) begin
        // Enter the calibration in range A at code 15. Leaving range B takes the range hold too.
        rng <= 1'b0;
        code <= 4'd15;
        remaining <= count_t'((rng ? EntryHold : TrimHoldCycles) - 1);
      end else if (remaining == 0) begin
        rst <= 1'b0;
        remaining <= count_t'(RampCycles - 1);
      end else begin
        code <= code_next;
        remaining <= at_least(remaining - 1'b1, trim_floor);
      end
    end
  end

  // Slope calibration

  // Clock the calibration registers only while a calibration starts or runs, or the trim is
  // forced.
  logic gate_on;
  logic gated_clk;
  assign gate_on = calibrating | start | trim_force;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (.GCLK(gated_clk), .GATE(gate_on), .CLK(clk));

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      trip_rising <= 3'b000;
      rising_count <= '0;
      falling_held <= '0;
      phase <= Idle;
      step <= '0;
      trim <= trim_t'(TrimNominal);
      keep <= 1'b0;
      failed <= 1'b0;
      first_count <= '0;
      cal_en <= 1'b0;
      cal_az <= 1'b0;
      cal_sel <= 2'b00;
      cal_done <= 1'b0;
      cal_err <= 1'b0;
    end else begin
      // count rising edges from the fall of rst until the trip is seen
      trip_rising <= {trip_rising[1:0], cal_trip};
      rising_count <= rst ? '0 : rising_count + EdgeBits'(!trip_rising[1]);
      falling_held <= falling_count;

      if (trim_force) begin
        // follow the forced trim, dropping any calibration that runs
        trim <= trim_in;
        if (calibrating) begin
          phase <= Idle;
          cal_en <= 1'b0;
          cal_az <= 1'b0;
          cal_sel <= 2'b00;
          cal_done <= 1'b1;
        end
      end else if (start) begin
        // try the top bit first
        phase <= Hold;
        step <= StepBits'(TrimBits - 1);
        trim <= trim_t'(1) << (TrimBits - 1);
        keep <= 1'b0;
        failed <= 1'b0;
        cal_en <= 1'b1;
        cal_done <= 1'b0;
        cal_err <= 1'b0;
      end else begin
        case (phase)
          Hold: begin
            // Auto-zero near the end of the reset, then select the first span. A cut pair
            // comes back here and auto-zeroes again.
            cal_az <= enable && remaining >= count_t'(SelectCycles + 2)
                      && remaining <= count_t'(SelectCycles + AutoZeroCycles + 1);
            cal_sel <= {1'b0, enable && remaining <= count_t'(SelectCycles)};
            if (enable && remaining == 0)
              phase <= First;
          end
          First: begin
            if (!enable) begin
              phase <= Hold;
              cal_sel <= 2'b00;
            end else if (trip_seen) begin
              first_count <= half_count;
              phase <= Between;
              cal_sel <= 2'b11;
            end else if (remaining == 0) begin
              // no trip in a whole ramp
              failed <= 1'b1;
              phase <= Load;
              cal_sel <= 2'b00;
            end
          end
          Between: begin
            if (!enable) begin
              phase <= Hold;
              cal_sel <= 2'b00;
            end else if (remaining == 0)
              phase <= Second;
          end
          Second: begin
            if (!enable) begin
              phase <= Hold;
              cal_sel <= 2'b00;
            end else if (trip_seen || remaining == 0) begin
              // keep the bit when the slope is too low, or when no trip came
              keep <= !trip_seen || difference > TargetHalfClocks;
              phase <= Load;
              cal_sel <= 2'b00;
            end
          end
          Load: begin
            trim <= trim_next;
            keep <= 1'b0;
            if (leaving) begin
              phase <= Idle;
              cal_en <= 1'b0;
              cal_done <= 1'b1;
              cal_err <= failed || at_end;
            end else begin
              step <= step - 1'b1;
              phase <= Hold;
            end
          end
          default: ;
        endcase
      end
    end
  end

  // count falling edges the same way
  always_ff @(negedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      trip_falling <= 2'b00;
      falling_count <= '0;
    end else begin
      trip_falling <= {trip_falling[0], cal_trip};
      falling_count <= rst ? '0 : falling_count + EdgeBits'(!trip_falling[1]);
    end
  end

endmodule
