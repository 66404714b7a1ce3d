// Zebline sequencer reset test
`timescale 1ns / 1ps

module zebline_seq_reset_tb;

  localparam int Starts = 4;
  localparam int ResetCycles = 8;
  localparam int ReleasedCycles = 9000;
  localparam real ClockNs = 20.0;
  localparam int ShownUnknowns = 20;
  localparam int Seed = 2917;
  localparam int Outputs = 10;

  // Start 0 keeps every input at x until the release. The others draw fixed-seed values on
  // every cycle, before and after the release.
  logic clk;
  logic rst_n;
  logic [Starts-1:0] enable;
  logic [Starts-1:0] range_in;
  logic [Starts-1:0] frame_start;
  logic [4*Starts-1:0] code_in;
  logic [Starts-1:0] rst;
  logic [Starts-1:0] rng;
  logic [Starts-1:0] row_done;
  logic [4*Starts-1:0] code;
  logic [Starts-1:0] cal_req;
  logic [Starts-1:0] cal_trip;
  logic [Starts-1:0] trim_force;
  logic [8*Starts-1:0] trim_in;
  logic [8*Starts-1:0] trim;
  logic [Starts-1:0] cal_en;
  logic [Starts-1:0] cal_az;
  logic [2*Starts-1:0] cal_sel;
  logic [Starts-1:0] cal_done;
  logic [Starts-1:0] cal_err;
  logic [Starts-1:0] range_next_unknown;
  logic [Starts-1:0] count_unknown;
  logic [Starts-1:0] calibration_unknown;

  for (genvar index = 0; index < Starts; index++) begin : start
    zebline_seq dut (
        .clk,
        .rst_n,
        .enable(enable[index]),
        .code_in(code_in[4*index +: 4]),
        .range_in(range_in[index]),
        .frame_start(frame_start[index]),
        .rst(rst[index]),
        .code(code[4*index +: 4]),
        .rng(rng[index]),
        .row_done(row_done[index]),
        .cal_req(cal_req[index]),
        .cal_trip(cal_trip[index]),
        .trim_force(trim_force[index]),
        .trim_in(trim_in[8*index +: 8]),
        .trim(trim[8*index +: 8]),
        .cal_en(cal_en[index]),
        .cal_az(cal_az[index]),
        .cal_sel(cal_sel[2*index +: 2]),
        .cal_done(cal_done[index]),
        .cal_err(cal_err[index])
    );

    // flag unknown internal state
    assign range_next_unknown[index] = $isunknown(dut.range_next);
    assign count_unknown[index] = $isunknown(dut.remaining);
    assign calibration_unknown[index] =
        $isunknown(dut.cal_pending) + $isunknown(dut.phase) + $isunknown(dut.step)
        + $isunknown(dut.keep) + $isunknown(dut.failed) + $isunknown(dut.first_count)
        + $isunknown(dut.rising_count) + $isunknown(dut.falling_count) + $isunknown(dut.falling_held)
        + $isunknown(dut.trip_rising) + $isunknown(dut.trip_falling) != 0;
  end

  int unknown_outputs = 0;
  int unknown_state = 0;
  int samples = 0;
  int seed = Seed;
  logic running = 1'b0;

  int ramps[Starts];
  logic [Starts-1:0] last_rst;

  function automatic int unknown_now();
    int count;
    count = 0;
    for (int index = 0; index < Starts; index++)
      count += $isunknown(rst[index]) + $isunknown(code[4*index +: 4]) + $isunknown(rng[index])
          + $isunknown(row_done[index]) + $isunknown(trim[8*index +: 8])
          + $isunknown(cal_en[index]) + $isunknown(cal_az[index])
          + $isunknown(cal_sel[2*index +: 2]) + $isunknown(cal_done[index])
          + $isunknown(cal_err[index]);
    return count;
  endfunction

  function automatic int unknown_state_now();
    int count;
    count = 0;
    for (int index = 0; index < Starts; index++)
      count += range_next_unknown[index] + count_unknown[index] + calibration_unknown[index];
    return count;
  endfunction

  task automatic check_outputs(string when);
    samples++;
    if (unknown_now() != 0) begin
      unknown_outputs += unknown_now();
      if (unknown_outputs <= ShownUnknowns)
        $display("UNKNOWN at %t %s: rst %b code %h rng %b row_done %b trim %h cal_en %b cal_az %b cal_sel %b cal_done %b cal_err %b",
                 $realtime, when, rst, code, rng, row_done, trim, cal_en, cal_az, cal_sel,
                 cal_done, cal_err);
    end
    if (unknown_state_now() != 0) begin
      unknown_state += unknown_state_now();
      if (unknown_state <= ShownUnknowns)
        $display("UNKNOWN STATE at %t %s: range_next %b, count %b, calibration %b", $realtime,
                 when, range_next_unknown, count_unknown, calibration_unknown);
    end
  endtask

  // Draw new inputs for the starts that take values, and for start 0 once it is released.
  // Enable, frame_start and cal_req toggle on every cycle under reset, and rarely after it,
  // and the trim is mostly forced after it, so that calibrations lapse or stop and the starts
  // reach their ramps.
  task automatic draw_inputs(logic released);
    for (int index = (released ? 0 : 1); index < Starts; index++) begin
      enable[index] = released ? $unsigned($random(seed)) % 800 != 0 : $random(seed);
      frame_start[index] = released ? $unsigned($random(seed)) % 1500 == 0 : $random(seed);
      range_in[index] = $random(seed);
      code_in[4*index +: 4] = $random(seed);
      cal_req[index] = released ? $unsigned($random(seed)) % 1500 == 0 : $random(seed);
      cal_trip[index] = $random(seed);
      trim_force[index] = released ? $unsigned($random(seed)) % 4 != 0 : $random(seed);
      trim_in[8*index +: 8] = $random(seed);
    end
  endtask

  // clock
  initial begin
    clk = 1'bx;
    #10;
    clk = 1'b0;
    forever #(ClockNs / 2) clk = ~clk;
  end

  always @(posedge clk) begin
    #2;
    if (running) begin
      check_outputs(rst_n ? "after the release" : "with rst_n asserted");
      for (int index = 0; index < Starts; index++)
        ramps[index] += last_rst[index] === 1'b1 && rst[index] === 1'b0;
      last_rst = rst;
    end
  end

  initial begin
    $timeformat(-6, 3, " us", 10);
    for (int index = 0; index < Starts; index++)
      ramps[index] = 0;
    last_rst = '1;
    rst_n = 1'bx;
    enable = 'x;
    range_in = 'x;
    frame_start = 'x;
    code_in = 'x;
    cal_req = 'x;
    cal_trip = 'x;
    trim_force = 'x;
    trim_in = 'x;
    draw_inputs(1'b0);

    // show that the outputs start unknown, so the checks below can see an x
    #2;
    $display("%0d of %0d outputs and %0d of %0d state groups unknown before rst_n was asserted",
             unknown_now(), Outputs * Starts, unknown_state_now(), 3 * Starts);

    // assert rst_n with the clock still unknown
    #1;
    rst_n = 1'b0;
    #1;
    $display("rst_n asserted at %t with unknown inputs and clock", $realtime);
    check_outputs("at once after rst_n fell");
    running = 1'b1;

    // clock on with rst_n asserted
    repeat (ResetCycles) begin
      @(negedge clk);
      draw_inputs(1'b0);
    end
    $display("%0d cycles checked with rst_n asserted", ResetCycles);

    // release with known inputs
    @(negedge clk);
    draw_inputs(1'b1);
    rst_n = 1'b1;
    $display("rst_n released at %t", $realtime);
    repeat (ReleasedCycles) begin
      @(negedge clk);
      draw_inputs(1'b1);
    end
    $display("%0d cycles checked after the release, %0d samples", ReleasedCycles, samples);
    for (int index = 0; index < Starts; index++)
      $display("start %0d began %0d ramps", index, ramps[index]);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("unknown_state = %0d", unknown_state);

    // Stop with an error when a start never ramped, because its outputs were then only seen
    // in reset.
    for (int index = 0; index < Starts; index++)
      if (ramps[index] == 0)
        $fatal(1, "start %0d began no ramp", index);
    $finish;
  end

endmodule
