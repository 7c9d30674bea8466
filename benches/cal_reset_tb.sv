`timescale 1ns / 1ps

// Reset test of fogwend_cal: no output may be unknown after EN goes low

module cal_reset_tb;

  localparam real PERIOD = 50.0;
  localparam int MAX_PRINTED = 20;

  logic       clk = 1'b0;
  logic       en;
  logic       cmp;
  logic [4:0] code1;
  logic [4:0] code2;
  logic       sel;
  logic       half;
  logic       ready;

  int samples = 0;
  int unknowns = 0;
  int cycles = 0;
  bit watch = 1'b0;
  bit drive = 1'b0;
  integer seed = 7;

  fogwend_cal dut (
    .clk   (clk),
    .en    (en),
    .cmp   (cmp),
    .code1 (code1),
    .code2 (code2),
    .sel   (sel),
    .half  (half),
    .ready (ready)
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
    if ((^{code1, code2, sel, half, ready}) === 1'bx) begin
      unknowns++;
      if (unknowns <= MAX_PRINTED)
        $display("UNKNOWN %0t: %s: code1=%b code2=%b sel=%b half=%b ready=%b",
                 $time, where, code1, code2, sel, half, ready);
    end
  endtask

  always @(clk)
    if (watch)
      sample("clock edge");

  always @(code1 or code2 or sel or half or ready)
    if (watch)
      sample("output change");

  task automatic comparator_unknown(input logic value);
    drive = 1'b0;
    cmp = value;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Power-up: EN and the comparator unknown for three clock edges
    en = 1'bx;
    cmp = 1'bx;
    repeat (3) @(posedge clk);

    // EN from X to 0 between edges, sampled before the next edge
    #17 en = 1'b0;
    #0.5;
    watch = 1'b1;
    sample("EN from X to 0, before any clock edge");

    // EN low, the comparator at X and then at Z
    repeat (20) @(posedge clk);
    #5 comparator_unknown(1'bz);
    repeat (5) @(posedge clk);
    #5 comparator_unknown(1'bx);
    repeat (5) @(posedge clk);

    // A search with a known comparator, to ready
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

    watch = 1'b0;
    $display("cal_reset_tb: %s samples=%0d unknowns=%0d",
             unknowns == 0 ? "PASS" : "FAIL", samples, unknowns);
    $finish;
  end

endmodule
