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

  zebline_macro_model macro (
      .powered, .check_timing, .rst, .code, .rng, .vint, .out, .timing_errors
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

    // no check while check_timing is low
    at(13000, "checks off, code 13 mid-row");
    check_timing = 1'b0;
    code = 4'd13;

    at(14000, "end");
    $display("timing_errors = %0d", timing_errors);
    $finish;
  end

endmodule
