// Zebline row sequencer

`timescale 1ns / 1ps

module zebline_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [3:0] code_in,
    input  logic       range_in,
    input  logic       frame_start,
    output logic       rst,
    output logic [3:0] code,
    output logic       rng,
    output logic       row_done
);

`include "zebline_holds.svh"

  localparam int ResetCycles = 50;
  localparam int RampCycles = 200;
  localparam int LongestHold =
      PowerHoldCycles > RangeHoldCycles ? PowerHoldCycles : RangeHoldCycles;

  // Size the count for the ramp too, because short holds would truncate it.
  localparam int LongestCount = LongestHold > RampCycles ? LongestHold : RampCycles;
  localparam int CountBits = $clog2(LongestCount + 1);

  typedef logic [CountBits-1:0] count_t;

  // Cycles left in the present reset or ramp, less one
  count_t remaining;
  logic range_next;

  // pick the range of a frame start seen on this edge
  logic range_now;
  assign range_now = frame_start ? range_in : range_next;

  function automatic count_t at_least(count_t value, int floor);
    return (value > count_t'(floor)) ? value : count_t'(floor);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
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

      if (!rst) begin
        // Raise rst alone at the end or cut of a ramp. The drive steers the array by the code
        // at once while rst is low, so the code and a new range wait for the next edge.
        if (!enable) begin
          // Load a whole reset, not one less, because the count starts again only on the edge
          // that sees enable high.
          rst <= 1'b1;
          row_done <= remaining == 0;
          remaining <= count_t'(ResetCycles);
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
        remaining <= at_least(remaining - count_t'(remaining != 0), RangeHoldCycles - 1);
      end else if (!enable) begin
        // hold reset, keeping any hold that runs
        code <= code_in;
        remaining <= at_least(remaining - count_t'(remaining != 0), ResetCycles);
      end else if (remaining == 0) begin
        rst <= 1'b0;
        remaining <= count_t'(RampCycles - 1);
      end else begin
        code <= code_in;
        remaining <= remaining - 1'b1;
      end
    end
  end

endmodule
