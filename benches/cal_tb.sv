`timescale 1ns / 1ps

// Self-checking testbench of fogwend_cal around a model of the bias cells and comparator

module cal_tb;

  localparam real PERIOD = 50.0;
  localparam real VREF_MV = 300.0;
  localparam real OFFSET_SIGMA_MV = 3.0;
  localparam int READY_CYCLES = 23;
  localparam int CYCLE_LIMIT = 40;
  localparam int SEL_CYCLE = 12;
  localparam int DROP_LAST = 26;
  localparam int PHASES = 6;
  localparam int MAX_PRINTED = 40;

  logic       clk = 1'b0;
  logic       en;
  logic       cmp;
  logic [4:0] code1;
  logic [4:0] code2;
  logic       sel;
  logic       half;
  logic       ready;

  int runs = 0;
  int drops = 0;
  int checks = 0;
  int errors = 0;
  int cycles = 0;
  int count;
  int watchdog;
  integer seed;
  integer scramble_seed;
  bit verbose;
  bit watch_x = 1'b0;
  realtime last_edge = 0;

  // Model state
  real thr1 = 0.0;
  real thr2 = 0.0;
  real offset_mv = 0.0;
  bit  scramble = 1'b0;
  real rep1 = 0.0;
  real rep2 = 0.0;
  logic msel = 1'b0;

  real drop_phase [PHASES] = '{0.5, 12.5, 24.9, 25.1, 37.5, 49.5};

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
    last_edge = $realtime;
    cycles++;
    if (cycles > watchdog)
      $fatal(1, "cal_tb: watchdog, %0d clock cycles", cycles);
  end

  // Comparator decision: replica drop plus the input offset above VREF
  function automatic bit above(input real level, input real thr, input real off_mv);
    above = VREF_MV * (47.0 + level) / (47.0 + thr) + off_mv > VREF_MV;
  endfunction

  // Bias and comparator model
  // Each replica drop is VREF (47 + level) / (47 + threshold), level being the code plus the half
  // unit, and follows its code one clock late. The latch changes at the falling edge.
  always @(posedge clk) begin
    rep1 <= code1 + (half === 1'b1 ? 0.5 : 0.0);
    rep2 <= code2 + (half === 1'b1 ? 0.5 : 0.0);
    msel <= sel;
  end

  always @(negedge clk)
    if (en !== 1'b1)
      cmp <= 1'bx;
    else if (scramble)
      cmp <= $random(scramble_seed) & 1;
    else
      cmp <= above(msel ? rep2 : rep1, msel ? thr2 : thr1, offset_mv);

  always @(en)
    if (en !== 1'b1)
      cmp <= 1'bx;

  // Reference: the code of an ideal SAR after a number of decisions (the trial code while the
  // search runs, the result after five)
  function automatic int sar_code(input real thr, input real off_mv, input int decisions);
    int kept;
    kept = 0;
    for (int b = 4; b > 4 - decisions; b--)
      if (!above(kept | (1 << b), thr, off_mv))
        kept = kept | (1 << b);
    sar_code = decisions < 5 ? kept | (1 << (4 - decisions)) : kept;
  endfunction

  // The same result found another way, to check the reference: the highest code whose replica
  // plus offset is not above VREF, or 0
  function automatic int highest_code(input real thr, input real off_mv);
    highest_code = 0;
    for (int c = 0; c < 32; c++)
      if (!above(c, thr, off_mv))
        highest_code = c;
  endfunction

  function automatic int decisions1(input int n);
    decisions1 = n < 4 ? 0 : n >= SEL_CYCLE ? 5 : (n - 2) / 2;
  endfunction

  function automatic int decisions2(input int n);
    decisions2 = n < 14 ? 0 : n >= 22 ? 5 : (n - 12) / 2;
  endfunction

  // Random numbers, all from +seed
  function automatic real urand();
    urand = ($random(seed) & 32'h7fffffff) / 2147483648.0;
  endfunction

  function automatic real threshold();
    threshold = -6.0 + 43.0 * urand();
  endfunction

  function automatic real offset();
    offset = OFFSET_SIGMA_MV * $dist_normal(seed, 0, 100000) / 100000.0;
  endfunction

  function automatic int pick(input int n);
    pick = ($random(seed) & 32'h7fffffff) % n;
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      errors++;
      if (errors <= MAX_PRINTED)
        $display("ERROR %0t: %s", $time, what);
      if (errors == MAX_PRINTED)
        $display("ERROR further errors are counted, not printed");
    end
  endtask

  // Unknown outputs, at both clock edges and at every change, after the first reset
  // (Icarus 13 returns 1 from $isunknown on a concatenation, so the XOR reduction is used.)
  always @(clk or code1 or code2 or sel or half or ready)
    if (watch_x)
      check((^{code1, code2, sel, half, ready}) !== 1'bx,
            $sformatf("unknown output code1=%b code2=%b sel=%b half=%b ready=%b",
                      code1, code2, sel, half, ready));

  function automatic string outputs();
    outputs = $sformatf("code1=%0d code2=%0d sel=%b half=%b ready=%b", code1, code2, sel, half, ready);
  endfunction

  task automatic check_idle(input string where);
    check(code1 === 5'd16 && code2 === 5'd16 && sel === 1'b0 && half === 1'b0 && ready === 1'b0,
          $sformatf("%s: %s, want idle (16, 16, 0, 0, 0)", where, outputs()));
  endtask

  // Outputs after rising edge n of a search against the reference's schedule
  task automatic check_cycle(input int n, input string what);
    logic [4:0] want1;
    logic [4:0] want2;
    logic       want_sel;
    logic       want_ready;
    want1 = sar_code(thr1, offset_mv, decisions1(n));
    want2 = sar_code(thr2, offset_mv, decisions2(n));
    want_sel = n >= SEL_CYCLE;
    want_ready = n >= READY_CYCLES;
    check(code1 === want1 && code2 === want2 && sel === want_sel && half === want_ready &&
          ready === want_ready,
          $sformatf("%s, edge %0d: %s, want code1=%0d code2=%0d sel=%b half=%b ready=%b",
                    what, n, outputs(), want1, want2, want_sel, want_ready, want_ready));
  endtask

  task automatic set_model(input real t1, input real t2, input real off_mv);
    thr1 = t1;
    thr2 = t2;
    offset_mv = off_mv;
    scramble = 1'b0;
    if (sar_code(t1, off_mv, 5) != highest_code(t1, off_mv) ||
        sar_code(t2, off_mv, 5) != highest_code(t2, off_mv))
      $fatal(1, "cal_tb: reference models disagree at thr1=%f thr2=%f offset=%f mV", t1, t2, off_mv);
  endtask

  // Raise EN: at a random phase after the next rising edge, or now (EN was low for no edge)
  task automatic raise_en(input bit now);
    if (now)
      #1.0;
    else begin
      @(posedge clk);
      #(2.0 + 38.0 * urand());
    end
    en = 1'b1;
  endtask

  // EN low for some rising edges
  task automatic hold_low(input int edges);
    repeat (edges) begin
      @(posedge clk);
      #0.5;
      check_idle("EN low");
    end
  endtask

  // One complete search, the frozen result, and EN falling
  task automatic complete_run(input real t1, input real t2, input real off_mv, input bit now,
                              input string what);
    int n;
    int ready_at;
    int want1;
    int want2;
    string label;

    set_model(t1, t2, off_mv);
    want1 = sar_code(t1, off_mv, 5);
    want2 = sar_code(t2, off_mv, 5);
    runs++;
    label = $sformatf("run %0d (%s, thr1=%.3f thr2=%.3f offset=%.3f mV)", runs, what, t1, t2, off_mv);
    check_idle({label, ", before EN"});
    raise_en(now);

    ready_at = 0;
    for (n = 1; n <= CYCLE_LIMIT && ready_at == 0; n++) begin
      @(posedge clk);
      #0.5;
      check_cycle(n, label);
      if (ready === 1'b1)
        ready_at = n;
    end
    check(ready_at == READY_CYCLES,
          $sformatf("%s: ready after %0d edges, want %0d", label, ready_at, READY_CYCLES));
    check(code1 === want1[4:0] && code2 === want2[4:0],
          $sformatf("%s: %s, want code1=%0d code2=%0d", label, outputs(), want1, want2));
    if (verbose)
      $display("%s: code1=%0d code2=%0d ready_cycles=%0d", label, code1, code2, ready_at);

    // Frozen while EN stays high, whatever the comparator says
    scramble = 1'b1;
    repeat (2 + pick(8)) begin
      @(posedge clk);
      #0.5;
      check(code1 === want1[4:0] && code2 === want2[4:0] && sel === 1'b1 && half === 1'b1 &&
            ready === 1'b1,
            $sformatf("%s: after ready %s, want code1=%0d code2=%0d sel, half and ready high",
                      label, outputs(), want1, want2));
    end

    // EN falls at a random phase, and the outputs clear without a clock edge
    #(47.0 * urand());
    en = 1'b0;
    #0.2;
    check_idle({label, ", EN fell after ready"});
    scramble = 1'b0;
  endtask

  // A search cut off by EN falling drop_ns after rising edge d (d = 0: 1 ns after EN rose)
  task automatic dropped_run(input real t1, input real t2, input real off_mv, input int d,
                             input real drop_ns);
    string label;

    set_model(t1, t2, off_mv);
    drops++;
    label = $sformatf("drop %0d (after edge %0d + %.1f ns, thr1=%.3f thr2=%.3f offset=%.3f mV)",
                      drops, d, drop_ns, t1, t2, off_mv);
    check_idle({label, ", before EN"});
    raise_en(1'b0);
    if (d == 0)
      #1.0;
    else begin
      for (int n = 1; n <= d; n++) begin
        @(posedge clk);
        #0.5;
        check_cycle(n, label);
      end
      #(drop_ns - 0.5);
    end
    en = 1'b0;
    #0.2;
    check_idle({label, ", EN fell"});
  endtask

  initial begin
    if (!$value$plusargs("count=%d", count))
      count = 400;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("watchdog=%d", watchdog))
      watchdog = 100 * (count + 400);
    verbose = $test$plusargs("verbose");
    scramble_seed = seed ^ 32'h5a5a5a5a;
    $timeformat(-9, 1, " ns", 0);

    // EN unknown at power-up, then low before any clock edge
    en = 1'bx;
    cmp = 1'bx;
    #10 en = 1'b0;
    #0.5;
    watch_x = 1'b1;
    check_idle("EN from X to 0, before any clock edge");
    hold_low(3);

    // Each code at both stages, no offset
    for (int c = 0; c < 32; c++) begin
      complete_run(c + 0.5, 31 - c + 0.5, 0.0, 1'b0, "each code");
      hold_low(pick(3));
    end

    // Beyond both ends of the range, and offsets that carry a threshold past an end
    complete_run(-0.5, 31.5, 0.0, 1'b0, "ends");
    complete_run(37.0, -6.0, 0.0, 1'b0, "ends");
    complete_run(-3.0, 33.0, 9.0, 1'b0, "ends");
    complete_run(33.0, -3.0, -9.0, 1'b0, "ends");
    complete_run(0.4, 30.6, 6.0, 1'b0, "offset near an end");
    complete_run(30.6, 0.4, -6.0, 1'b0, "offset near an end");
    complete_run(0.9, 31.2, -6.0, 1'b0, "offset near an end");
    complete_run(31.2, 0.9, 6.0, 1'b0, "offset near an end");

    // Random thresholds and offsets
    for (int i = 0; i < count; i++) begin
      complete_run(threshold(), threshold(), offset(), 1'b0, "random");
      hold_low(pick(3));
    end

    // EN dropped after each edge at several phases, then a complete run
    for (int d = 0; d <= DROP_LAST; d++)
      for (int p = 0; p < (d == 0 ? 1 : PHASES); p++) begin
        dropped_run(threshold(), threshold(), offset(), d, drop_phase[p]);
        if ($realtime - last_edge < 45.0 && pick(2) == 0)
          complete_run(threshold(), threshold(), offset(), 1'b1, "after a drop, no edge with EN low");
        else begin
          hold_low(pick(3));
          complete_run(threshold(), threshold(), offset(), 1'b0, "after a drop");
        end
      end

    watch_x = 1'b0;
    $display("cal_tb: %s runs=%0d drops=%0d checks=%0d errors=%0d",
             errors == 0 ? "PASS" : "FAIL", runs, drops, checks, errors);
    $finish;
  end

endmodule
