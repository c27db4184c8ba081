// Reset test for braze_cal from an unknown power-up state with en high from time zero.
`timescale 1ns / 1ps

module braze_cal_reset_tb;

  localparam real PERIOD = 500.0;
  localparam int  BLOCKS = 4;

  // Every register starts unknown, as Icarus leaves them, and en is high throughout. Only por
  // resets the logic, and a vddd-good pulse reaches it as a por pulse. The reset acts as the RTL
  // defines it: at once on a falling edge of en and por, or at the first rising clock edge while
  // por is low when it is low from time zero and so has no edge. An output counts as unknown
  // after reset if it is x or z 1 ns after that point or at any falling clock edge from there to
  // the end of the run, which covers the release, a calibration and ready.
  //
  // Block 0: por low from time zero, clock running
  // Block 1: por unknown at time zero, falling at 300 ns, clock running
  // Block 2: por high from time zero, a 1 us pulse at 2 us, clock running
  // Block 3: por unknown at time zero, falling at 300 ns, clock stopped until 3 us

  // CLOCK AND PINS
  logic clk = 1'b0;
  logic late_clock_on = 1'b0;
  logic en = 1'b1;
  logic ok = 1'b0;
  logic cmp = 1'b0;
  logic por [BLOCKS];
  logic clock [BLOCKS];

  always #(PERIOD / 2) clk = ~clk;

  assign clock[0] = clk;
  assign clock[1] = clk;
  assign clock[2] = clk;
  assign clock[3] = clk & late_clock_on;

  // BLOCKS UNDER TEST
  logic       hold [BLOCKS], short [BLOCKS], cal [BLOCKS], rst [BLOCKS], s [BLOCKS], h [BLOCKS];
  logic       ready [BLOCKS];
  logic [4:0] m [BLOCKS];
  logic [5:0] code [BLOCKS];

  for (genvar block = 0; block < BLOCKS; block++) begin : blocks
    braze_cal dut (
      .clk(clock[block]), .en(en), .por(por[block]), .ok(ok), .cmp(cmp),
      .hold(hold[block]), .short(short[block]), .cal(cal[block]), .rst(rst[block]),
      .s(s[block]), .h(h[block]), .m(m[block]), .ready(ready[block]), .code(code[block])
    );
  end

  // UNKNOWN OUTPUTS
  localparam int PORTS = 9;
  bit watched [BLOCKS];
  bit unknown [BLOCKS][PORTS];

  task automatic check_block(input int block);
    logic [PORTS-1:0] known;
    string names [PORTS] = '{"hold", "short", "cal", "rst", "s", "h", "m", "ready", "code"};
    known = {!$isunknown(hold[block]), !$isunknown(short[block]), !$isunknown(cal[block]),
             !$isunknown(rst[block]), !$isunknown(s[block]), !$isunknown(h[block]),
             !$isunknown(m[block]), !$isunknown(ready[block]), !$isunknown(code[block])};
    for (int port = 0; port < PORTS; port++)
      if (!known[PORTS - 1 - port] && !unknown[block][port]) begin
        unknown[block][port] = 1'b1;
        $display("FAIL block %0d: %s unknown after reset at %0t", block, names[port], $time);
      end
  endtask

  task automatic reset_acted(input int block);
    #1;
    watched[block] = 1'b1;
    check_block(block);
  endtask

  always @(negedge clk)
    for (int block = 0; block < BLOCKS; block++)
      if (watched[block])
        check_block(block);

  // POR OF EACH BLOCK
  initial begin
    $timeformat(-9, 0, " ns", 0);
    por[0] = 1'b0;
    por[1] = 1'bx;
    por[2] = 1'b1;
    por[3] = 1'bx;
  end

  initial begin
    @(posedge clk);
    reset_acted(0);
  end

  initial begin
    #300 por[1] = 1'b0;
    reset_acted(1);
  end

  // Before the first clock edge the outputs of blocks 1 to 3 show the unknown power-up state.
  bit started_unknown = 1'b1;

  initial begin
    #100;
    for (int block = 1; block < BLOCKS; block++)
      started_unknown &= $isunknown(hold[block]) && $isunknown(short[block]) && $isunknown(cal[block])
                         && $isunknown(rst[block]) && $isunknown(s[block]) && $isunknown(h[block])
                         && $isunknown(m[block]) && $isunknown(ready[block]) && $isunknown(code[block]);
  end

  initial begin
    #2000 por[2] = 1'b0;
    reset_acted(2);
  end

  initial begin
    #300 por[3] = 1'b0;
    reset_acted(3);
  end

  // RELEASE AND CALIBRATION
  // cmp stays low, so each block calibrates to code +31.
  initial begin
    #2500;
    por[0] = 1'b1;
    por[1] = 1'b1;
    por[3] = 1'b1;
    #500;
    por[2] = 1'b1;
    late_clock_on = 1'b1;
    #2000;
    ok = 1'b1;
    #40us;
    report();
  end

  // A block that did not calibrate means that the test itself went wrong, so no figure is printed.
  task automatic report();
    int  count = 0;
    bit  sequence_ok = 1'b1;
    if (!started_unknown) begin
      $display("ERROR outputs known before the first clock, so the power-up state is not unknown");
      sequence_ok = 1'b0;
    end
    for (int block = 0; block < BLOCKS; block++) begin
      check_block(block);
      if (!watched[block]) begin
        $display("ERROR block %0d: its reset never acted", block);
        sequence_ok = 1'b0;
      end
      if (ready[block] !== 1'b1 || code[block] !== 6'd31) begin
        $display("ERROR block %0d: not calibrated to +31 at %0t (ready %b, code %b)",
                 block, $time, ready[block], code[block]);
        sequence_ok = 1'b0;
      end
      for (int port = 0; port < PORTS; port++)
        count += unknown[block][port];
    end
    if (sequence_ok)
      $display("unknown_outputs = %0d", count);
    $finish;
  endtask

endmodule
