`timescale 1ns / 1ps

// Self-checking testbench for fogwend_cal with a behavioural bias and comparator
module cal_tb;

  localparam real PERIOD = 50.0;
  localparam int READY_CYCLES = 23;
  localparam int CYCLE_LIMIT = 40;
  localparam int SEL_CYCLE = 12;

  logic       clk = 1'b0;
  logic       en;
  logic       cmp;
  logic [4:0] code1;
  logic [4:0] code2;
  logic       sel;
  logic       half;
  logic       ready;

  int runs = 0;
  int checks = 0;
  int errors = 0;
  bit watch_x = 1'b0;

  real target1;
  real target2;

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

  // Bias and comparator model
  // The replica current follows the code only one clock after the code
  // changes, and the comparator result is latched at the end of the high
  // phase. A controller that read cmp one clock early would see a stale code.
  logic [4:0] bias_code;
  logic       bias_sel;

  always @(posedge clk) begin
    bias_code <= sel ? code2 : code1;
    bias_sel  <= sel;
  end

  always @(negedge clk)
    cmp <= (47.0 + bias_code) > (bias_sel ? target2 : target1);

  // Unknown output check
  // Icarus 13 returns 1 from $isunknown on a concatenation, so the XOR
  // reduction is used instead.
  always @(clk)
    if (watch_x && (^{code1, code2, sel, half, ready}) === 1'bx) begin
      errors++;
      $display("ERROR %0t: unknown output code1=%b code2=%b sel=%b half=%b ready=%b",
               $time, code1, code2, sel, half, ready);
    end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      errors++;
      $display("ERROR %0t: %s", $time, what);
    end
  endtask

  task automatic check_idle(input string where);
    check(code1 === 5'd16 && code2 === 5'd16 && sel === 1'b0 && half === 1'b0 && ready === 1'b0,
          $sformatf("%s: idle outputs code1=%b code2=%b sel=%b half=%b ready=%b",
                    where, code1, code2, sel, half, ready));
  endtask

  // Expected code is the largest one whose current is not above target
  function automatic int expected(input real target);
    int code;
    expected = 0;
    for (code = 0; code < 32; code++)
      if (47.0 + code <= target)
        expected = code;
  endfunction

  // Raise EN between clock edges and count rising edges until ready
  task automatic calibrate(input real t1, input real t2);
    int cycles;
    int sel_cycle;
    int want1;
    int want2;

    target1 = t1;
    target2 = t2;
    want1 = expected(t1);
    want2 = expected(t2);

    @(negedge clk);
    check_idle("before EN");
    #7 en = 1'b1;

    cycles = 0;
    sel_cycle = 0;
    while (!ready && cycles < CYCLE_LIMIT) begin
      @(posedge clk);
      cycles++;
      #1;
      if (sel && sel_cycle == 0)
        sel_cycle = cycles;
      check(half === ready, $sformatf("half=%b differs from ready=%b", half, ready));
    end

    runs++;
    $display("run %0d: target1=%.1f target2=%.1f code1=%0d code2=%0d ready_cycles=%0d sel_cycle=%0d",
             runs, t1, t2, code1, code2, cycles, sel_cycle);
    check(ready === 1'b1, $sformatf("ready not raised within %0d cycles", CYCLE_LIMIT));
    check(cycles == READY_CYCLES, $sformatf("ready after %0d cycles, want %0d", cycles, READY_CYCLES));
    check(sel_cycle == SEL_CYCLE, $sformatf("sel rose at cycle %0d, want %0d", sel_cycle, SEL_CYCLE));
    check(code1 == want1, $sformatf("code1=%0d, want %0d", code1, want1));
    check(code2 == want2, $sformatf("code2=%0d, want %0d", code2, want2));

    // Codes stay frozen while EN is high, whatever the comparator does
    target1 = 1000.0 - target1;
    target2 = 1000.0 - target2;
    repeat (5) @(posedge clk);
    #1;
    check(code1 == want1 && code2 == want2 && ready === 1'b1 && half === 1'b1,
          $sformatf("results moved after ready: code1=%0d code2=%0d", code1, code2));

    // EN falls just after an edge, so the clear must act without a clock
    en = 1'b0;
    #1;
    check_idle("async clear after ready");
    repeat (2) @(posedge clk);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    en = 1'b0;
    cmp = 1'b0;
    target1 = 0.0;
    target2 = 0.0;

    @(posedge clk);
    #1;
    watch_x = 1'b1;
    check_idle("reset");
    repeat (3) @(posedge clk);
    check_idle("EN low");

    // Mid-range, both orders of unequal targets
    calibrate(47.0 + 9.5, 47.0 + 20.5);
    calibrate(47.0 + 20.5, 47.0 + 9.5);
    calibrate(47.0 + 15.5, 47.0 + 16.5);
    calibrate(47.0 + 0.5, 47.0 + 30.5);

    // Beyond the range
    calibrate(47.0 - 1.5, 47.0 + 33.5);
    calibrate(47.0 + 40.0, 47.0 - 0.5);

    // EN drops mid-search, then a complete second run
    target1 = 47.0 + 3.5;
    target2 = 47.0 + 27.5;
    @(negedge clk);
    #7 en = 1'b1;
    repeat (9) @(posedge clk);
    #13 en = 1'b0;
    #1;
    check_idle("EN dropped mid-search");
    repeat (4) @(posedge clk);
    #1;
    check_idle("after mid-search drop");
    calibrate(47.0 + 3.5, 47.0 + 27.5);

    // Every code
    for (int code = 0; code < 32; code++)
      calibrate(47.0 + code + 0.5, 47.0 + (31 - code) + 0.5);

    if (errors == 0) begin
      $display("cal_tb: PASS runs=%0d checks=%0d errors=0", runs, checks);
      $finish;
    end
    $display("cal_tb: FAIL runs=%0d checks=%0d errors=%0d", runs, checks, errors);
    $fatal(1, "cal_tb failed");
  end

endmodule
