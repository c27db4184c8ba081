// Self-checking testbench for braze_cal against a comparator model.
`timescale 1ns / 1ps

module braze_cal_tb;

  // CLOCK AND PINS
  logic       clk = 1'b0;
  logic       en  = 1'b0;
  logic       por = 1'b0;
  logic       ok  = 1'b0;
  logic       cmp;
  logic       hold, short, cal, rst, s, h, ready;
  logic [4:0] m;
  logic [5:0] code;

  always #250 clk = ~clk;

  braze_cal dut (.*);

  // COMPARATOR MODEL
  // The output is wrong during the reset clock and for 150 ns after it, so a decision
  // taken from an early sample gives a wrong code.
  real  offset_lsb;
  real  trim_lsb;     // trim in LSB, sign as applied
  logic settled = 1'b0;
  logic ideal;

  always @(negedge rst) begin
    settled = 1'b0;
    #150 settled = 1'b1;
  end

  always @* begin
    trim_lsb = (s ? -1.0 : 1.0) * (m + (h ? 0.5 : 0.0));
    ideal    = (offset_lsb + trim_lsb > 0.0);
  end

  assign cmp = cal & (rst | !settled ? !ideal : ideal);

  // CHECKS
  int failures = 0;
  int unknown_outputs = 0;

  task automatic expect_true(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t ns", what, $time);
    end
  endtask

  task automatic check_known(input string when);
    if ((^{hold, short, cal, rst, s, h, m, ready, code}) === 1'bx) begin
      unknown_outputs++;
      $display("FAIL unknown output %s at %0t ns: %b", when, $time, {hold, short, cal, rst, s, h, m, ready, code});
    end
  endtask

  function automatic int expected_code(input real offset);
    real magnitude = (offset > 0.0) ? offset : -offset;
    int  rounded   = int'($floor(magnitude + 0.5));
    if (rounded > 31)
      rounded = 31;
    return (offset > 0.0) ? -rounded : rounded;
  endfunction

  function automatic int signed_code();
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  // CALIBRATION RUN
  task automatic calibrate(input real offset);
    time ok_at, cal_on_at, hold_on_at, short_off_at, hold_off_at;
    offset_lsb = offset;
    en  = 1'b0;
    por = 1'b0;
    ok  = 1'b0;
    #1000;
    check_known("in reset");
    expect_true({hold, short, cal, rst, s, h, m, ready} == '0, "outputs low in reset");

    en  = 1'b1;
    por = 1'b1;
    #2000;
    expect_true(!hold, "hold waits for ok");
    ok    = 1'b1;
    ok_at = $time;

    @(posedge cal);
    cal_on_at = $time;
    expect_true(!hold && !short, "cal parts the second stage before hold and short");
    @(posedge hold);
    hold_on_at = $time;
    expect_true(hold_on_at - ok_at >= 10 * 500 && hold_on_at - ok_at <= 11 * 500, $sformatf("hold 8 clocks after ok, took %0t", hold_on_at - ok_at));
    expect_true(hold_on_at - cal_on_at == 500, "hold one clock after cal");
    #1;
    expect_true(short && rst, "short and the first reset with hold");

    // CLOSE
    @(negedge short);
    short_off_at = $time;
    #1;
    expect_true(rst && hold && cal && !h, "rst high, hold and cal still high as short opens");
    @(negedge hold);
    hold_off_at = $time;
    expect_true(hold_off_at - hold_on_at == 32 * 500, "hold held for 32 clocks");
    expect_true(hold_off_at - short_off_at == 500, "hold closes one clock after short opens");
    #1;
    expect_true(!short && !cal && !rst && !h, "cal and rst fall with hold");

    @(posedge ready);
    expect_true($time - hold_off_at == 12 * 500, "ready 12 clocks after hold drops");
    expect_true(signed_code() == expected_code(offset),
                $sformatf("code %0d for offset %.2f LSB, expected %0d", signed_code(), offset, expected_code(offset)));
    check_known("after ready");

    // A later ok droop must not restart the search.
    ok = 1'b0;
    #5000;
    ok = 1'b1;
    #10000;
    expect_true(ready && !hold && !short && !cal, "ok droop ignored after ready");
  endtask

  // RESTART BY EN
  task automatic interrupted(input real offset);
    offset_lsb = offset;
    en  = 1'b0;
    #1000;
    en  = 1'b1;
    por = 1'b1;
    ok  = 1'b1;
    @(posedge short);
    #4000;
    en = 1'b0;
    #10;
    expect_true({hold, short, cal, rst, s, h, m, ready} == '0, "en low resets at once");
  endtask

  // SEQUENCE OF RUNS
  real offsets[] = '{8.0, -8.0, 0.2, -0.2, 5.6, -12.3, 17.4, -17.6, 26.7, 31.2, -40.0, 40.0};

  // A stuck sequence ends the run as a failure.
  initial begin
    #2ms;
    $display("FAIL timeout");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    // The reset is asynchronous but reaches the flip-flops through the clock when en is
    // low from time zero, since no edge is seen, so the first check follows a clock edge.
    offset_lsb = 0.0;
    #300;
    check_known("at power-up");

    foreach (offsets[i])
      calibrate(offsets[i]);
    interrupted(3.3);
    calibrate(-3.3);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
