// Macro model comparator trip case
`timescale 1ns / 1ps

module macro_trip_tb;

  logic powered = 1'b0;
  logic rst = 1'b1;
  logic [3:0] code = 4'd15;
  logic rng = 1'b0;
  real vint;
  real out;
  int timing_errors;
  real untrimmed_slope = 125e3;
  logic [7:0] trim = 8'd102;
  logic cal_en = 1'b0;
  logic cal_az = 1'b0;
  logic [1:0] cal_sel = 2'b00;
  logic cal_trip;

  zebline_macro_model macro (
      .powered, .check_timing(1'b1), .rst, .code, .rng, .vint, .out, .timing_errors,
      .untrimmed_slope, .trim, .check_trim(1'b1), .cal_en, .cal_az, .cal_sel, .cal_trip
  );

  real fell_at;
  int trips = 0;

  always @(negedge rst)
    fell_at = $realtime;

  always @(posedge cal_trip) begin
    trips++;
    $display("trip_ns = %.3f", $realtime - fell_at);
  end

  // one pair of rows after an auto-zero, 4.4 us long each
  task automatic pair(real start_ns);
    #(start_ns - $realtime);
    cal_az = 1'b1;
    #1000 cal_az = 1'b0;
    #100 cal_sel = 2'b01;
    #500 rst = 1'b0;
    #4400 rst = 1'b1;
    cal_sel = 2'b11;
    #1000 rst = 1'b0;
    #4400 rst = 1'b1;
    cal_sel = 2'b00;
  endtask

  initial begin
    #10 powered = 1'b1;

    // at trim 102 the code-15 slope is 125 mV/us, so the trips come 0.7 us and 2.8 us in
    #25000 cal_en = 1'b1;
    pair(30000);

    // at trim 0 it is 87.5 mV/us, so they come 1 us and 4 us in
    #1000 trim = 8'd0;
    pair(80000);

    // with the comparator off there is no trip
    #1000 cal_en = 1'b0;
    #1000 rst = 1'b0;
    #4400 rst = 1'b1;

    #1000;
    $display("trips = %0d", trips);
    $display("timing_errors = %0d", timing_errors);
    $finish;
  end

endmodule
