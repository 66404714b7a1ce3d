// Zebline sequencer activity testbench
`timescale 1ns / 1ps

module zebline_seq_activity_tb;

  localparam real ClockNs = 20.0;
  localparam int RowCycles = 250;
  localparam int Rows = 10;
  localparam int WaitLimit = 20000;
  localparam int CalibrationLimit = 40000;

  // comparator spans and the untrimmed code-15 slope of the typical corner
  localparam real QuarterSpan = 87.5e-3;
  localparam real UntrimmedSlope = 121.0e3;

  // code 15 in range A, enabled throughout
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b1;
  logic [3:0] code_in = 4'd15;
  logic range_in = 1'b0;
  logic frame_start = 1'b0;
  logic cal_req = 1'b0;
  logic cal_trip = 1'b0;
  logic trim_force = 1'b1;
  logic [7:0] trim_in = 8'd113;
  wire rst;
  wire [3:0] code;
  wire rng;
  wire row_done;
  wire [7:0] trim;
  wire cal_en;
  wire cal_az;
  wire [1:0] cal_sel;
  wire cal_done;
  wire cal_err;

  zebline_seq dut (
      .clk, .rst_n, .enable, .code_in, .range_in, .frame_start,
      .rst, .code, .rng, .row_done,
      .cal_req, .cal_trip, .trim_force, .trim_in,
      .trim, .cal_en, .cal_az, .cal_sel, .cal_done, .cal_err
  );

  always #(ClockNs / 2) clk = ~clk;

  // Trip where a ramp of the trimmed slope has fallen by the selected span, as the comparator
  // would, and clear the trip as reset begins. A row that ends first drops its trip.
  int plan = 0;

  task automatic fire_trip(int id, real delay_ns);
    #(delay_ns);
    if (id == plan)
      cal_trip = 1'b1;
  endtask

  always @(negedge rst) begin
    real gain;
    real span;
    plan++;
    gain = 0.70 + trim * 0.75 / 255.0;
    span = QuarterSpan * (cal_sel[0] + 3 * cal_sel[1]);
    if (cal_en === 1'b1 && span > 0.0)
      fork
        fire_trip(plan, span / (UntrimmedSlope * gain) * 1e9);
      join_none
  end

  always @(posedge rst) begin
    plan++;
    cal_trip = 1'b0;
  end

  int ramps = 0;
  int row_ends = 0;
  logic recording = 1'b0;

  always @(negedge rst)
    if (recording)
      ramps++;

  always @(posedge clk)
    if (recording && row_done === 1'b1)
      row_ends++;

  task automatic start_record(string dump);
    $dumpfile(dump);
    $dumpvars(0, dut);
    recording = 1'b1;
  endtask

  task automatic stop_record(string dump, int cycles);
    recording = 1'b0;
    $dumpflush;
    $display("recorded %0d cycles up to %t into %s", cycles, $realtime, dump);
  endtask

  // Record ten steady rows with the calibration idle. The trim is forced only until the first
  // ramp, so that the power-up calibration lapses, and the record starts a row later, once the
  // gated clock has stopped.
  task automatic record_rows(string dump);
    int waited;
    waited = 0;
    while (rst !== 1'b0 && waited < WaitLimit) begin
      @(posedge clk);
      #1;
      waited++;
    end
    if (rst !== 1'b0)
      $fatal(1, "no ramp within %0d cycles of the release", WaitLimit);
    $display("first ramp at %t, %0d cycles after the release", $realtime, waited);
    trim_force = 1'b0;
    repeat (RowCycles) @(posedge clk);
    #1;

    // Record from just after the edge that starts the first ramp to just after the edge that
    // starts the eleventh, so that the record holds every edge of ten whole rows once.
    start_record(dump);
    repeat (Rows * RowCycles) @(posedge clk);
    #1;
    stop_record(dump, Rows * RowCycles);
    $display("ramps = %0d", ramps);
    $display("row_ends = %0d", row_ends);
  endtask

  // Record the power-up calibration from the edge that enables the comparator to the edge that
  // raises cal_done.
  task automatic record_calibration(string dump);
    int waited;
    int cycles;
    waited = 0;
    while (cal_en !== 1'b1 && waited < WaitLimit) begin
      @(posedge clk);
      #1;
      waited++;
    end
    if (cal_en !== 1'b1)
      $fatal(1, "no calibration within %0d cycles of the release", WaitLimit);
    $display("calibration starts at %t, %0d cycles after the release", $realtime, waited);

    start_record(dump);
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < CalibrationLimit) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    stop_record(dump, cycles);
    $display("calibration_cycles = %0d", cycles);
    $display("cal_done = %0d", cal_done === 1'b1);
    $display("cal_err = %0d", cal_err !== 1'b0);
    $display("trim = %0d", trim);
  endtask

  initial begin
    string dump;
    string mode;
    $timeformat(-6, 3, " us", 10);
    if (!$value$plusargs("vcd=%s", dump))
      dump = "zebline_seq_activity.vcd";
    if (!$value$plusargs("mode=%s", mode))
      mode = "rows";
    if (mode == "calibration")
      trim_force = 1'b0;

    // release the reset between clock edges
    #25 rst_n = 1'b1;
    $display("rst_n released at %t, recording %s", $realtime, mode);

    if (mode == "calibration")
      record_calibration(dump);
    else if (mode == "rows")
      record_rows(dump);
    else
      $fatal(1, "unknown mode %s", mode);
    $finish;
  end

endmodule
