// Self-checking testbench for braze_cal with a model of the amplifier, trim and comparator.
`timescale 1ns / 1ps

module braze_cal_tb;

  localparam real PERIOD = 500.0;

  // CLOCK AND PINS
  // por is the logic's own reset input, which the analog section forms from vdda's power-on
  // and the vddd-good detector, so a vddd-good dropout reaches the logic as a por pulse.
  logic       clk = 1'b0;
  logic       clock_running = 1'b1;
  logic       en  = 1'b0;
  logic       por = 1'b0;
  logic       ok  = 1'b0;
  logic       cmp;
  logic       hold, short, cal, rst, s, h, ready;
  logic [4:0] m;
  logic [5:0] code;

  // A stopped clock rests low.
  always #(PERIOD / 2) if (clock_running || clk) clk = ~clk;

  braze_cal dut (.*);

  // AMPLIFIER AND TRIM
  // The offset and the trim are in LSB. The trim adds -(m + h/2) with s high and +(m + h/2)
  // with s low, and the comparator reads the sign of the sum.
  real  offset_lsb = 0.0;
  real  residual;
  logic decision;

  always @* begin
    residual = offset_lsb + (s ? -1.0 : 1.0) * (m + (h ? 0.5 : 0.0));
    decision = residual > 0.0;
  end

  // COMPARATOR
  // The comparator is reset while rst is high and resolves resolve_ns after rst falls, or
  // resolve_last_ns in the last three trials, which get a second resolving clock. Until then it
  // shows its last resolved decision, or with contrary set the opposite of the coming one.
  // The down shifter passes cmp only while cal is high.
  real  resolve_ns      = 150.0;
  real  resolve_last_ns = 150.0;
  bit   contrary        = 1'b0;
  logic resolved        = 1'b0;
  logic last_decision   = 1'b0;
  int   trial_index     = 0;

  always @(posedge cal) trial_index = -1;

  always @(posedge rst) begin
    resolved = 1'b0;
    trial_index++;
  end

  always @(negedge rst) begin : resolve
    int trial;
    trial = trial_index;
    record_trial(trial);
    #((trial >= 4) ? resolve_last_ns : resolve_ns);
    if (!rst && trial == trial_index)
      resolved = 1'b1;
  end

  always @(posedge clk)
    if (resolved)
      last_decision <= decision;

  assign cmp = cal & (resolved ? decision : (contrary ? !decision : last_decision));

  // LARGE OPPOSITE TRIALS
  // A trial of 4 LSB or more of one sign followed by one of the other sign, counted in each
  // order over the whole run.
  real previous_residual = 0.0;
  int  positive_then_negative = 0;
  int  negative_then_positive = 0;

  task automatic record_trial(input int trial);
    if (trial >= 1 && trial <= 6) begin
      if (previous_residual >= 4.0 && residual <= -4.0)
        positive_then_negative++;
      if (previous_residual <= -4.0 && residual >= 4.0)
        negative_then_positive++;
    end
    previous_residual = residual;
  endtask

  // CHECKS
  int    failures = 0;
  string case_name = "start";
  time   progress_at = 0;

  task automatic expect_true(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s at %0t", case_name, what, $time);
    end
  endtask

  function automatic bit all_low();
    return {hold, short, cal, rst, s, h, m, ready, code} === '0;
  endfunction

  function automatic bit idle_after_ready(input int expected);
    return ready === 1'b1 && {hold, short, cal, rst, h} === '0 && signed_code() == expected;
  endfunction

  // The logic rounds the magnitude to the nearest LSB and saturates at 31. Offsets in the
  // bench keep clear of half-LSB ties.
  function automatic int expected_code(input real offset);
    real magnitude = (offset > 0.0) ? offset : -offset;
    int  rounded   = int'($floor(magnitude + 0.5));
    if (rounded > 31)
      rounded = 31;
    return (offset > 0.0) ? -rounded : rounded;
  endfunction

  function automatic int signed_code();
    if ($isunknown(code))
      return 99;
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  // A stuck sequence ends the run as a failure.
  initial forever begin
    #20us;
    if ($time - progress_at > 400us) begin
      failures++;
      $display("FAIL %s: no progress since %0t", case_name, progress_at);
      $display("failures = %0d", failures);
      $finish;
    end
  end

  // SEQUENCE STEPS
  task automatic power_down();
    en  = 1'b0;
    por = 1'b0;
    ok  = 1'b0;
    clock_running = 1'b1;
    #(2 * PERIOD);
    expect_true(all_low(), "outputs low in reset");
  endtask

  task automatic start(input real offset, input string name);
    case_name   = name;
    progress_at = $time;
    offset_lsb  = offset;
    power_down();
    en  = 1'b1;
    por = 1'b1;
    #(4 * PERIOD + 37);
  endtask

  task automatic finish_ready(input real offset);
    int expected = expected_code(offset);
    @(posedge ready);
    #1;
    expect_true(idle_after_ready(expected),
                $sformatf("code %0d for offset %.2f LSB, expected %0d", signed_code(), offset, expected));
  endtask

  // CALIBRATION RUN
  // The timing of every step is checked against the clock.
  task automatic calibrate(input real offset, input string name);
    time ok_at, cal_on_at, hold_on_at, short_off_at, hold_off_at;
    start(offset, name);
    expect_true(!hold && !cal, "hold waits for ok");
    ok    = 1'b1;
    ok_at = $time;

    @(posedge cal);
    cal_on_at = $time;
    expect_true(!hold && !short, "cal parts the second stage before hold and short");
    @(posedge hold);
    hold_on_at = $time;
    expect_true(hold_on_at - ok_at >= 10 * PERIOD && hold_on_at - ok_at <= 11 * PERIOD,
                $sformatf("hold 10 to 11 clocks after ok, took %0t", hold_on_at - ok_at));
    expect_true(hold_on_at - cal_on_at == PERIOD, "hold one clock after cal");
    #1;
    expect_true(short && rst, "short and the first reset with hold");

    // CLOSE
    @(negedge short);
    short_off_at = $time;
    #1;
    expect_true(rst && hold && cal && !h, "rst high, hold and cal still high as short opens");
    @(negedge hold);
    hold_off_at = $time;
    expect_true(hold_off_at - hold_on_at == 32 * PERIOD, "hold held for 32 clocks");
    expect_true(hold_off_at - short_off_at == PERIOD, "hold closes one clock after short opens");
    #1;
    expect_true(!short && !cal && !rst && !h, "cal and rst fall with hold");

    finish_ready(offset);
    expect_true($time - 1 - hold_off_at == 12 * PERIOD, "ready 12 clocks after hold drops");
  endtask

  // EVERY CODE
  // Two offsets for each code, one rounded up and one rounded down, and offsets out of range.
  task automatic sweep_codes(input string comparator);
    real offsets[$];
    for (int target = -31; target <= 31; target++) begin
      offsets.push_back(-target + 0.35);
      offsets.push_back(-target - 0.35);
    end
    offsets.push_back(31.45);
    offsets.push_back(-31.45);
    offsets.push_back(31.7);
    offsets.push_back(-31.7);
    offsets.push_back(45.0);
    offsets.push_back(-45.0);
    offsets.push_back(200.0);
    offsets.push_back(-200.0);
    foreach (offsets[i])
      calibrate(offsets[i], $sformatf("%s comparator, offset %.2f LSB", comparator, offsets[i]));
  endtask

  // EN TOGGLES
  task automatic en_toggles();
    start(-6.3, "en low for 100 ns in the search");
    ok = 1'b1;
    @(posedge hold);
    clocks(9);
    #100;
    en = 1'b0;
    #10;
    expect_true(all_low(), "en low clears every output at once");
    #90;
    en = 1'b1;
    finish_ready(-6.3);

    start(9.6, "en low in the settling wait");
    ok = 1'b1;
    clocks(5);
    en = 1'b0;
    #(3 * PERIOD);
    expect_true(all_low(), "outputs low while en is low");
    en = 1'b1;
    finish_ready(9.6);

    calibrate(12.2, "en low for 10 us after ready");
    offset_lsb = -3.8;
    en = 1'b0;
    #10;
    expect_true(all_low(), "en low after ready clears ready and code");
    #10us;
    en = 1'b1;
    finish_ready(-3.8);
  endtask

  // POR PULSES
  task automatic por_pulses();
    start(20.6, "por pulse of 100 ns in the search");
    ok = 1'b1;
    @(posedge hold);
    clocks(17);
    #60;
    por = 1'b0;
    #10;
    expect_true(all_low(), "por low clears every output at once");
    #90;
    por = 1'b1;
    finish_ready(20.6);

    calibrate(-27.3, "vddd-good dropout of 10 us after ready");
    offset_lsb = 1.4;
    por = 1'b0;
    #10;
    expect_true(all_low(), "por low after ready clears ready and code");
    #10us;
    por = 1'b1;
    finish_ready(1.4);

    start(-0.4, "por pulse while waiting for ok");
    clocks(2);
    #120;
    por = 1'b0;
    #100;
    por = 1'b1;
    #(4 * PERIOD);
    ok = 1'b1;
    finish_ready(-0.4);
  endtask

  // OK DROPS
  // ok is read only until the search begins. If it falls during the settling wait the supply
  // is out of range, so the logic must wait for it again and not start the search.
  task automatic ok_drops();
    time back_at;
    start(4.6, "ok drops in the settling wait");
    ok = 1'b1;
    clocks(5);
    ok = 1'b0;
    fork
      #(20 * PERIOD);
      @(posedge cal);
    join_any
    disable fork;
    if (cal || hold) begin
      expect_true(1'b0, "cal rose while ok was low");
      ok = 1'b1;
    end else begin
      ok = 1'b1;
      back_at = $time;
      @(posedge hold);
      expect_true($time - back_at >= 10 * PERIOD, "hold opens 10 clocks or more after ok returns");
    end
    finish_ready(4.6);

    start(-14.7, "ok drops in the search");
    ok = 1'b1;
    @(posedge hold);
    clocks(11);
    ok = 1'b0;
    clocks(6);
    ok = 1'b1;
    finish_ready(-14.7);

    calibrate(2.7, "ok drops after ready");
    ok = 1'b0;
    #5us;
    ok = 1'b1;
    #10us;
    expect_true(idle_after_ready(-3), "ok droop after ready is ignored");
  endtask

  // CLOCK STOPPED
  task automatic clock_stops();
    calibrate(-22.4, "clock stopped after ready");
    clock_running = 1'b0;
    #50us;
    expect_true(idle_after_ready(22), "outputs hold with the clock stopped");
    ok = 1'b0;
    #5us;
    expect_true(idle_after_ready(22), "ok droop with the clock stopped is ignored");
    ok = 1'b1;
    clock_running = 1'b1;
    #20us;
    expect_true(idle_after_ready(22), "outputs hold once the clock runs again");

    calibrate(17.1, "en low with the clock stopped");
    clock_running = 1'b0;
    #5us;
    en = 1'b0;
    #10;
    expect_true(all_low(), "en low clears the outputs without a clock");
    #5us;
    en = 1'b1;
    #20us;
    expect_true(all_low(), "nothing moves before the clock returns");
    offset_lsb = 8.4;
    clock_running = 1'b1;
    finish_ready(8.4);
  endtask

  // SEQUENCE OF CASES
  initial begin
    $timeformat(-9, 0, " ns", 0);
    #(PERIOD);

    resolve_ns      = 150.0;
    resolve_last_ns = 150.0;
    contrary        = 1'b0;
    sweep_codes("fast");

    // The slow comparator answers 50 ns before each trial's sampling edge.
    resolve_ns      = 450.0;
    resolve_last_ns = 950.0;
    contrary        = 1'b1;
    sweep_codes("slow");

    resolve_ns      = 450.0;
    resolve_last_ns = 950.0;
    contrary        = 1'b0;
    en_toggles();
    por_pulses();
    ok_drops();
    clock_stops();

    case_name = "large opposite trials";
    expect_true(positive_then_negative > 0, "no large positive trial followed by a large negative one");
    expect_true(negative_then_positive > 0, "no large negative trial followed by a large positive one");
    $display("large opposite trials: %0d positive then negative, %0d negative then positive",
             positive_then_negative, negative_then_positive);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
