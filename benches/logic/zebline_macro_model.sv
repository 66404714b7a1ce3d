// Zebline macro real-valued model
`timescale 1ns / 1ps

module zebline_macro_model #(
    parameter real Supply = 1.8,
    parameter real Capacitance = 50e-12,
    parameter real BufferGain = 0.98,
    parameter real BufferOffset = 0.75,
    parameter real ResetTau = 50e-9,
    parameter real RangeSettle = 25e-6,
    parameter real PowerSettle = 20e-6,
    parameter real TrimSettle = 20e-6,
    parameter real QuarterSpan = 87.5e-3,
    parameter real AutoZeroTime = 1e-6,
    parameter real TickNs = 10.0,
    parameter real ChangeAfterRise = 20e-9,
    parameter real CodeSetup = 20e-9,
    parameter real SelectSetup = 20e-9,
    parameter int ShownErrors = 20
) (
    input  logic       powered,
    input  logic       check_timing,
    input  logic       rst,
    input  logic [3:0] code,
    input  logic       rng,
    output real        vint,
    output real        out,
    output int         timing_errors,
    input  real        untrimmed_slope,
    input  logic [7:0] trim,
    input  logic       check_trim,
    input  logic       cal_en,
    input  logic       cal_az,
    input  logic [1:0] cal_sel,
    output logic       cal_trip
);

  real updated_at;
  real ramp_current;
  logic ramping;

  // bias line state
  real bias_from;
  real bias_to;
  real bias_since;
  real bias_tau;
  real settled_at;

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  // The trim scales the untrimmed unit current, which the testbench sets as the code-15 slope
  // at out in range A.
  function automatic real gain(logic [7:0] setting);
    return 0.70 + setting * 0.75 / 255.0;
  endfunction

  function automatic real range_unit(logic range_b);
    real unit;
    unit = untrimmed_slope * Capacitance / (16.0 * BufferGain) * gain(trim);
    return range_b ? unit / 4.0 : unit;
  endfunction

  // Snap the bias to its final value at the settling time. Four time constants leave 1.8 % of
  // the step just before it, which puts a row that starts early well outside the testbench's
  // slope tolerance after a range change or power-up.
  function automatic real bias_at(real t);
    if (!powered)
      return 0.0;
    if (t >= settled_at)
      return bias_to;
    return bias_to + (bias_from - bias_to) * $exp(-(t - bias_since) / bias_tau);
  endfunction

  // move the bias towards a new unit current
  task automatic start_settling(real target, real settle);
    real t;
    t = now_s();
    bias_from = bias_at(t);
    bias_to = target;
    bias_since = t;
    bias_tau = settle / 4.0;
    if (t + settle > settled_at)
      settled_at = t + settle;
  endtask

  // Integrate in the mode that was set at the last event, never in the one that rst shows
  // now, because a tick can run between an edge of rst and the block that follows it.
  task automatic advance();
    real t;
    real dt;
    t = now_s();
    dt = t - updated_at;
    if (!ramping)
      vint = Supply + (vint - Supply) * $exp(-dt / ResetTau);
    else begin
      vint = vint - ramp_current * dt / Capacitance;
      if (vint < 0.0)
        vint = 0.0;
    end
    updated_at = t;
    out = BufferGain * vint - BufferOffset;
  endtask

  // The ramp keeps the unit current that the bias had when it started, so a row begun before
  // the bias settles is off for its whole length.
  task automatic take_ramp_current();
    ramping = 1'b1;
    ramp_current = (code + 1) * bias_at(now_s());
  endtask

  initial begin
    vint = 0.0;
    updated_at = 0.0;
    ramp_current = 0.0;
    ramping = 1'b0;
    bias_from = 0.0;
    bias_to = 0.0;
    bias_since = 0.0;
    bias_tau = 1e-6;
    settled_at = 0.0;
    out = BufferGain * vint - BufferOffset;
  end

  // power-up
  always @(posedge powered) begin
    advance();
    start_settling(range_unit(rng), PowerSettle);
    advance();
  end

  // trim change
  always @(trim) begin
    advance();
    if (powered)
      start_settling(range_unit(rng), TrimSettle);
    advance();
  end

  // Scale the bias at once when the testbench changes the untrimmed slope, keeping any settling.
  real slope_before;
  initial slope_before = 0.0;

  always @(untrimmed_slope) begin
    advance();
    if (slope_before > 0.0) begin
      bias_from = bias_from * untrimmed_slope / slope_before;
      bias_to = bias_to * untrimmed_slope / slope_before;
    end
    slope_before = untrimmed_slope;
  end

  // range change
  always @(rng) begin
    advance();
    if (powered)
      start_settling(range_unit(rng), RangeSettle);
    if (rst === 1'b0)
      take_ramp_current();
    advance();
    plan_trip();
  end

  // reset and code
  always @(rst or code) begin
    advance();
    if (rst === 1'b0)
      take_ramp_current();
    else begin
      ramping = 1'b0;
      ramp_current = 0.0;
    end
    advance();
    plan_trip();
  end

  // keep the outputs current between events, and let the trip fall as out recovers
  always #(TickNs) begin
    advance();
    if (!ramping && cal_trip && !beyond_threshold())
      cal_trip = 1'b0;
  end

  // Calibration comparator

  // The comparator holds the level of out at the end of its auto-zero, and trips when out has
  // fallen a quarter span for each selected quarter below it. It is off while cal_en is low.
  real zero_level;
  logic zeroed;
  int plan;

  initial begin
    zero_level = 0.0;
    zeroed = 1'b0;
    plan = 0;
    cal_trip = 1'b0;
  end

  function automatic real threshold();
    return QuarterSpan * (cal_sel[0] + 3 * cal_sel[1]);
  endfunction

  function automatic logic armed();
    return cal_en === 1'b1 && cal_az === 1'b0 && zeroed && cal_sel != 2'b00;
  endfunction

  function automatic logic beyond_threshold();
    return armed() && zero_level - out > threshold();
  endfunction

  // Trip at the exact crossing of a falling ramp, not at the next tick.
  task automatic fire_trip(int id, real delay_ns);
    #(delay_ns);
    if (id == plan) begin
      advance();
      cal_trip = 1'b1;
    end
  endtask

  task automatic plan_trip();
    real rate;
    plan++;
    advance();
    cal_trip = beyond_threshold();
    if (armed() && !cal_trip && ramping && ramp_current > 0.0 && vint > 0.0) begin
      rate = BufferGain * ramp_current / Capacitance;
      fork
        fire_trip(plan, (threshold() - (zero_level - out)) / rate * 1e9);
      join_none
    end
  endtask

  always @(negedge cal_az) begin
    advance();
    zero_level = out;
    zeroed = cal_en === 1'b1;
  end

  always @(cal_en) begin
    if (cal_en !== 1'b1)
      zeroed = 1'b0;
    plan_trip();
  end

  always @(cal_az or cal_sel)
    plan_trip();

  // Pin timing

  localparam real Slack = 1e-12;

  real rose_at;
  real code_at;

  initial begin
    timing_errors = 0;
    rose_at = 0.0;
    code_at = -1.0;
  end

  task automatic timing_error(string message);
    timing_errors++;
    if (timing_errors <= ShownErrors)
      $display("FAIL at %t, pin timing: %s", $realtime, message);
  endtask

  // Check a change of code or rng a picosecond after it, so that an edge of rst at the same
  // instant has been seen in either order of the two events. The checks are off while
  // check_timing is low, because the sequencer's asynchronous reset raises rst and clears the
  // code and range at once.
  task automatic check_change(string pin, real changed_at);
    #0.001;
    if (check_timing !== 1'b1)
      return;
    if (rst !== 1'b1)
      timing_error({pin, " changed while rst was low"});
    else if (changed_at - rose_at < ChangeAfterRise - Slack)
      timing_error($sformatf("%s changed %.1f ns after rst rose", pin,
                             (changed_at - rose_at) * 1e9));
  endtask

  always @(posedge rst)
    rose_at = now_s();

  always @(code) begin
    code_at = now_s();
    check_change("code", code_at);
  end

  always @(rng)
    check_change("rng", now_s());

  // The trim follows the code's rules, except while the testbench forces it.
  always @(trim)
    if (check_trim === 1'b1)
      check_change("trim", now_s());

  // A code change at the same instant as the fall is reported as a change while rst was low.
  always @(negedge rst)
    if (check_timing === 1'b1 && now_s() - code_at < CodeSetup - Slack && code_at < now_s())
      timing_error($sformatf("rst fell %.1f ns after the code changed",
                             (now_s() - code_at) * 1e9));

  // Comparator pins

  real select_at;
  real zero_fell_at;

  initial begin
    select_at = -1.0;
    zero_fell_at = -1.0;
  end

  // The comparator's input may move only in reset, with the auto-zero open and the comparator
  // on, and must settle before rst falls.
  always @(cal_sel) begin
    real changed_at;
    changed_at = now_s();
    select_at = changed_at;
    #0.001;
    if (check_timing === 1'b1) begin
      if (rst !== 1'b1)
        timing_error("cal_sel changed while rst was low");
      if (cal_az !== 1'b0 || zero_fell_at == changed_at)
        timing_error("cal_sel changed while cal_az was high");
      if (cal_en !== 1'b1 && cal_sel != 2'b00)
        timing_error("cal_sel set while cal_en was low");
    end
  end

  always @(posedge cal_az) begin
    #0.001;
    if (check_timing === 1'b1) begin
      if (rst !== 1'b1)
        timing_error("cal_az rose while rst was low");
      if (cal_sel != 2'b00)
        timing_error("cal_az rose with cal_sel set");
      if (cal_en !== 1'b1)
        timing_error("cal_az rose while cal_en was low");
    end
  end

  // The first span may be selected only after an auto-zero of 1 us or more. An auto-zero that
  // enable cuts short is repeated in full before the row, so only the last one counts.
  real zero_rose_at;

  initial zero_rose_at = -1.0;

  always @(posedge cal_az)
    zero_rose_at = now_s();

  always @(negedge cal_az)
    zero_fell_at = now_s();

  always @(posedge cal_sel[0])
    if (check_timing === 1'b1 && cal_sel[1] === 1'b0
        && (zero_rose_at < 0.0 || zero_fell_at - zero_rose_at < AutoZeroTime - 1e-12))
      timing_error("first span selected after less than the comparator's auto-zero time");

  always @(negedge cal_en) begin
    #0.001;
    if (check_timing === 1'b1 && (cal_az !== 1'b0 || cal_sel != 2'b00))
      timing_error("cal_en fell with cal_az or cal_sel set");
  end

  always @(negedge rst)
    if (check_timing === 1'b1) begin
      if (cal_az === 1'b1)
        timing_error("rst fell with cal_az high");
      if (now_s() - select_at < SelectSetup - Slack && select_at < now_s())
        timing_error($sformatf("rst fell %.1f ns after cal_sel changed",
                               (now_s() - select_at) * 1e9));
    end

endmodule
