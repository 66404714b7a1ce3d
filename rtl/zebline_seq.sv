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

      if (!enable) begin
        // Hold reset, keeping any hold that runs. The floor is a whole reset, not one less,
        // because the count starts again only on the edge that sees enable high.
        rst <= 1'b1;
        row_done <= !rst && remaining == 0;
        code <= code_in;
        if (range_now != rng) begin
          // Start the range hold afresh when this edge cuts a ramp, because the count then
          // holds the rest of the ramp and not a hold.
          rng <= range_now;
          if (!rst)
            remaining <= count_t'(RangeHoldCycles - 1);
          else
            remaining <= at_least(remaining - count_t'(remaining != 0), RangeHoldCycles - 1);
        end else if (!rst)
          remaining <= count_t'(ResetCycles);
        else
          remaining <= at_least(remaining - count_t'(remaining != 0), ResetCycles);
      end else if (rst) begin
        // Restart the range hold when the range changes. This edge is counted first, so a
        // longer hold that runs keeps its own end.
        if (range_now != rng) begin
          rng <= range_now;
          code <= code_in;
          remaining <= at_least(remaining - count_t'(remaining != 0), RangeHoldCycles - 1);
        end else if (remaining == 0) begin
          rst <= 1'b0;
          remaining <= count_t'(RampCycles - 1);
        end else begin
          code <= code_in;
          remaining <= remaining - 1'b1;
        end
      end else if (remaining == 0) begin
        // end of the ramp, the pending range starts its hold
        rst <= 1'b1;
        row_done <= 1'b1;
        code <= code_in;
        if (range_now != rng) begin
          rng <= range_now;
          remaining <= count_t'(RangeHoldCycles - 1);
        end else
          remaining <= count_t'(ResetCycles - 1);
      end else
        remaining <= remaining - 1'b1;
    end
  end

endmodule
