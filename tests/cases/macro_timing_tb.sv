// Macro model pin timing case
`timescale 1ns / 1ps

module macro_timing_tb;

  logic powered = 1'b1;
  logic check_timing = 1'b0;
  logic rst = 1'b1;
  logic [3:0] code = 4'd5;
  logic rng = 1'b0;
  real vint;
  real out;
  int timing_errors;
  real untrimmed_slope = 122.304e3;
  logic [7:0] trim = 8'd102;
  logic check_trim = 1'b1;
  logic cal_en = 1'b0;
  logic cal_az = 1'b0;
  logic [1:0] cal_sel = 2'b00;
  logic cal_trip;

  zebline_macro_model macro (
      .powered, .check_timing, .rst, .code, .rng, .vint, .out, .timing_errors,
      .untrimmed_slope, .trim, .check_trim, .cal_en, .cal_az, .cal_sel, .cal_trip
  );

  task automatic at(real time_ns, string what);
    #(time_ns - $realtime);
    $display("%0.0f ns: %s", $realtime, what);
  endtask

  initial begin
    // legal row
    at(10, "checks on");
    check_timing = 1'b1;
    at(100, "code 6, 100 ns after the rise");
    code = 4'd6;
    at(1000, "rst falls 900 ns after the code");
    rst = 1'b0;

    // one error each
    at(2000, "code 7 mid-row");
    code = 4'd7;
    at(5000, "rst rises with code 8 at the same instant");
    rst = 1'b1;
    code = 4'd8;
    at(5010, "code 9, 10 ns after the rise");
    code = 4'd9;
    at(5020, "rng high, 20 ns after the rise");
    rng = 1'b1;
    at(5990, "code 10");
    code = 4'd10;
    at(6000, "rst falls 10 ns after the code");
    rst = 1'b0;
    at(7000, "rng low mid-row");
    rng = 1'b0;
    at(10000, "rng high at the same instant as the rise");
    rng = 1'b1;
    rst = 1'b1;

    // legal edges at the limits
    at(10020, "code 11, 20 ns after the rise");
    code = 4'd11;
    at(10040, "rst falls 20 ns after the code");
    rst = 1'b0;

    // the fall and a code change at one instant count once
    at(11000, "rst rises");
    rst = 1'b1;
    at(12000, "rst falls with code 12 at the same instant");
    rst = 1'b0;
    code = 4'd12;

    // comparator and trim pins, one error each but where two are named
    at(12100, "cal_en high mid-row");
    cal_en = 1'b1;
    at(12500, "trim 90 mid-row");
    trim = 8'd90;
    at(12600, "cal_sel 01 mid-row");
    cal_sel = 2'b01;
    at(12700, "cal_az high mid-row with cal_sel 01, two errors");
    cal_az = 1'b1;
    at(12800, "rst rises");
    rst = 1'b1;
    at(12810, "trim 91, 10 ns after the rise");
    trim = 8'd91;
    at(12900, "cal_sel 00 during the auto-zero");
    cal_sel = 2'b00;
    at(13000, "cal_az low with cal_sel 01 at the same instant");
    cal_az = 1'b0;
    cal_sel = 2'b01;
    at(13010, "rst falls 10 ns after cal_sel");
    rst = 1'b0;
    at(13100, "rst rises");
    rst = 1'b1;
    at(13200, "cal_sel 00 in reset");
    cal_sel = 2'b00;
    at(13300, "cal_az high in reset");
    cal_az = 1'b1;
    at(13400, "rst falls with cal_az high");
    rst = 1'b0;
    at(13500, "rst rises");
    rst = 1'b1;
    at(13600, "cal_az low");
    cal_az = 1'b0;
    at(13700, "cal_sel 11");
    cal_sel = 2'b11;
    at(13800, "cal_en low with cal_sel 11");
    cal_en = 1'b0;
    at(13900, "cal_sel 00 with cal_en low");
    cal_sel = 2'b00;
    at(14000, "cal_sel 01 with cal_en low");
    cal_sel = 2'b01;
    at(14200, "rst falls");
    rst = 1'b0;
    at(14300, "trim checks off, trim 93 mid-row");
    check_trim = 1'b0;
    trim = 8'd93;

    // no check while check_timing is low
    at(15000, "checks off, code 13 mid-row");
    check_timing = 1'b0;
    code = 4'd13;

    at(16000, "end");
    $display("timing_errors = %0d", timing_errors);
    $finish;
  end

endmodule
