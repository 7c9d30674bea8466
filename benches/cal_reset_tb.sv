`timescale 1ns / 1ps

// Reset test of fogwend_cal: no output may be unknown after EN goes low. Two controllers share
// CLK, EN and the comparator; STBY is unknown at power-up, X at one and Z at the other, and again
// while EN is low, and known whenever a search runs.

module cal_reset_tb;

  localparam real PERIOD = 50.0;
  localparam int MAX_PRINTED = 20;

  logic       clk = 1'b0;
  logic       en;
  logic       cmp;
  logic       stby_x;
  logic       stby_z;
  logic [4:0] code1_x;
  logic [4:0] code2_x;
  logic       sel_x;
  logic       half_x;
  logic       ready_x;
  logic       fault_x;
  logic [4:0] code1_z;
  logic [4:0] code2_z;
  logic       sel_z;
  logic       half_z;
  logic       ready_z;
  logic       fault_z;

  int samples = 0;
  int unknowns = 0;
  int cycles = 0;
  bit watch = 1'b0;
  bit drive = 1'b0;
  integer seed = 7;

  fogwend_cal dut_x (
    .clk   (clk),
    .en    (en),
    .stby  (stby_x),
    .cmp   (cmp),
    .code1 (code1_x),
    .code2 (code2_x),
    .sel   (sel_x),
    .half  (half_x),
    .ready (ready_x),
    .fault (fault_x)
  );

  fogwend_cal dut_z (
    .clk   (clk),
    .en    (en),
    .stby  (stby_z),
    .cmp   (cmp),
    .code1 (code1_z),
    .code2 (code2_z),
    .sel   (sel_z),
    .half  (half_z),
    .ready (ready_z),
    .fault (fault_z)
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) begin
    cycles++;
    if (cycles > 1000)
      $fatal(1, "cal_reset_tb: watchdog, %0d clock cycles", cycles);
  end

  // A known comparator while a search runs: random decisions at the falling edge
  always @(negedge clk)
    if (drive)
      cmp <= $random(seed) & 1;

  task automatic sample(input string where);
    samples++;
    if ((^{code1_x, code2_x, sel_x, half_x, ready_x, fault_x,
           code1_z, code2_z, sel_z, half_z, ready_z, fault_z}) === 1'bx) begin
      unknowns++;
      if (unknowns <= MAX_PRINTED)
        $display("UNKNOWN %0t: %s: STBY at X: code1=%b code2=%b sel=%b half=%b ready=%b fault=%b; STBY at Z: code1=%b code2=%b sel=%b half=%b ready=%b fault=%b",
                 $time, where, code1_x, code2_x, sel_x, half_x, ready_x, fault_x,
                 code1_z, code2_z, sel_z, half_z, ready_z, fault_z);
    end
  endtask

  always @(clk)
    if (watch)
      sample("clock edge");

  always @(code1_x or code2_x or sel_x or half_x or ready_x or fault_x or
           code1_z or code2_z or sel_z or half_z or ready_z or fault_z)
    if (watch)
      sample("output change");

  task automatic comparator_unknown(input logic value);
    drive = 1'b0;
    cmp = value;
  endtask

  task automatic standby(input logic value);
    stby_x = value;
    stby_z = value;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Power-up: EN and the comparator unknown for three clock edges, STBY at X and at Z
    en = 1'bx;
    cmp = 1'bx;
    stby_x = 1'bx;
    stby_z = 1'bz;
    repeat (3) @(posedge clk);

    // EN from X to 0 between edges, sampled before the next edge, with STBY still unknown
    #17 en = 1'b0;
    #0.5;
    watch = 1'b1;
    sample("EN from X to 0, before any clock edge");

    // EN low, the comparator at X and then at Z, STBY unknown throughout, then swapped
    repeat (20) @(posedge clk);
    #5 comparator_unknown(1'bz);
    repeat (5) @(posedge clk);
    #5 comparator_unknown(1'bx);
    #3 stby_x = 1'bz;
    stby_z = 1'bx;
    repeat (5) @(posedge clk);

    // STBY known two edges before EN rises, then a search with a known comparator, to ready
    #8 standby(1'b0);
    repeat (2) @(posedge clk);
    #10 en = 1'b1;
    drive = 1'b1;
    repeat (30) @(posedge clk);

    // After ready the comparator goes unknown, with EN still high
    #5 comparator_unknown(1'bx);
    repeat (10) @(posedge clk);

    // EN falls with the comparator at X
    #7 en = 1'b0;
    #0.5 sample("EN fell after ready");
    repeat (10) @(posedge clk);

    // EN dropped in the middle of a search; the comparator is X from the drop on
    #10 en = 1'b1;
    drive = 1'b1;
    repeat (9) @(posedge clk);
    #13 en = 1'b0;
    comparator_unknown(1'bx);
    #0.5 sample("EN fell in the search");
    repeat (10) @(posedge clk);

    // STBY at X and Z again while EN is low, known again before EN rises
    #4 stby_x = 1'bx;
    stby_z = 1'bz;
    repeat (6) @(posedge clk);
    #9 standby(1'b1);
    repeat (2) @(posedge clk);
    #6 stby_x = 1'bz;
    stby_z = 1'bx;
    repeat (4) @(posedge clk);
    #11 standby(1'b0);
    repeat (2) @(posedge clk);

    // A search with STBY pulses: shorter than a period, over three edges, and after ready
    #10 en = 1'b1;
    drive = 1'b1;
    repeat (6) @(posedge clk);
    #12 standby(1'b1);
    #20 standby(1'b0);
    repeat (8) @(posedge clk);
    #30 standby(1'b1);
    repeat (3) @(posedge clk);
    #5 standby(1'b0);
    repeat (30) @(posedge clk);
    #15 standby(1'b1);
    repeat (4) @(posedge clk);
    #22 standby(1'b0);
    repeat (3) @(posedge clk);

    // EN falls after ready, and a search that EN rises into with STBY high, released later
    #7 en = 1'b0;
    #0.5 sample("EN fell after ready, STBY known");
    repeat (3) @(posedge clk);
    #2 standby(1'b1);
    repeat (2) @(posedge clk);
    #10 en = 1'b1;
    repeat (3) @(posedge clk);
    #17 standby(1'b0);
    repeat (30) @(posedge clk);

    // EN falls while STBY is high
    #9 standby(1'b1);
    #21 en = 1'b0;
    #0.5 sample("EN fell with STBY high");
    repeat (3) @(posedge clk);
    standby(1'b0);
    repeat (3) @(posedge clk);

    watch = 1'b0;
    $display("cal_reset_tb: %s samples=%0d unknowns=%0d",
             unknowns == 0 ? "PASS" : "FAIL", samples, unknowns);
    $finish;
  end

endmodule
