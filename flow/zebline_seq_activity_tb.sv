// Zebline sequencer activity testbench
`timescale 1ns / 1ps

module zebline_seq_activity_tb;

  localparam real ClockNs = 20.0;
  localparam int RowCycles = 250;
  localparam int Rows = 10;
  localparam int WaitLimit = 20000;

  // code 15 in range A, enabled throughout
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b1;
  logic [3:0] code_in = 4'd15;
  logic range_in = 1'b0;
  logic frame_start = 1'b0;
  wire rst;
  wire [3:0] code;
  wire rng;
  wire row_done;

  zebline_seq dut (
      .clk, .rst_n, .enable, .code_in, .range_in, .frame_start,
      .rst, .code, .rng, .row_done
  );

  always #(ClockNs / 2) clk = ~clk;

  int ramps = 0;
  int row_ends = 0;
  logic recording = 1'b0;

  always @(negedge rst)
    if (recording)
      ramps++;

  always @(posedge clk)
    if (recording && row_done === 1'b1)
      row_ends++;

  initial begin
    string dump;
    int waited;
    $timeformat(-6, 3, " us", 10);
    if (!$value$plusargs("vcd=%s", dump))
      dump = "zebline_seq_activity.vcd";

    // release the reset between clock edges
    #25 rst_n = 1'b1;
    $display("rst_n released at %t", $realtime);

    // wait out the power-up hold
    waited = 0;
    while (rst !== 1'b0 && waited < WaitLimit) begin
      @(posedge clk);
      #1;
      waited++;
    end
    if (rst !== 1'b0)
      $fatal(1, "no ramp within %0d cycles of the release", WaitLimit);
    $display("first ramp at %t, %0d cycles after the release", $realtime, waited);

    // Record from just after the edge that starts the first ramp to just after the edge that
    // starts the eleventh, so that the record holds every edge of ten whole rows once.
    $dumpfile(dump);
    $dumpvars(0, dut);
    recording = 1'b1;
    repeat (Rows * RowCycles) @(posedge clk);
    #1;
    recording = 1'b0;
    $dumpflush;
    $display("recorded %0d cycles up to %t into %s", Rows * RowCycles, $realtime, dump);
    $display("ramps = %0d", ramps);
    $display("row_ends = %0d", row_ends);
    $finish;
  end

endmodule
