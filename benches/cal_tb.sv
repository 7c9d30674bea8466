`timescale 1ns / 1ps

// Self-checking testbench of fogwend_cal around a model of the bias cells and comparator

module cal_tb;

  localparam real PERIOD = 50.0;
  localparam real VREF_MV = 300.0;
  localparam real OFFSET_SIGMA_MV = 3.0;
  localparam real REPLICA_WAKE_NS = 100.0;
  localparam int READY_CYCLES = 24;
  localparam int READY_STEP = 22;
  localparam int CYCLE_LIMIT = 40;
  localparam int SEARCH_LIMIT = 200;
  localparam int SEL_CYCLE = 12;
  localparam int DROP_LAST = 26;
  localparam int STBY_LAST = 26;
  localparam int STBY_RESTART_LAST = 21;
  localparam int PHASES = 6;
  localparam int SEVERAL_STBY_RUNS = 40;
  localparam int MAX_PRINTED = 40;
  localparam logic [4:0] MIDSCALE = 5'd16;

  logic       clk = 1'b0;
  logic       en;
  logic       stby = 1'b0;
  logic       cmp;
  logic [4:0] code1;
  logic [4:0] code2;
  logic       sel;
  logic       half;
  logic       ready;
  logic       fault;

  int runs = 0;
  int drops = 0;
  int standbys = 0;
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
  realtime edge0_at = 0;
  string run_label = "power-up";

  // Model state
  real thr1 = 0.0;
  real thr2 = 0.0;
  real offset_mv = 0.0;
  bit  scramble = 1'b0;
  bit  stuck1 = 1'b0;
  bit  stuck2 = 1'b0;
  bit  stuck_level = 1'b0;
  real rep1 = 0.0;
  real rep2 = 0.0;
  logic msel = 1'b0;
  bit  cmp_off = 1'b0;
  realtime stby_fell = -1.0e9;

  real drop_phase [PHASES] = '{0.5, 12.5, 24.9, 25.1, 37.5, 49.5};

  fogwend_cal dut (
    .clk   (clk),
    .en    (en),
    .stby  (stby),
    .cmp   (cmp),
    .code1 (code1),
    .code2 (code2),
    .sel   (sel),
    .half  (half),
    .ready (ready),
    .fault (fault)
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) begin
    last_edge = $realtime;
    cycles++;
    if (cycles > watchdog)
      $fatal(1, "cal_tb: watchdog, %0d clock cycles, in %s", cycles, run_label);
  end

  // Comparator decision: replica drop plus the input offset above VREF
  function automatic bit above(input real level, input real thr, input real off_mv);
    above = VREF_MV * (47.0 + level) / (47.0 + thr) + off_mv > VREF_MV;
  endfunction

  // Bias and comparator model
  // Each replica drop is VREF (47 + level) / (47 + threshold), level being the code plus the half
  // unit, and follows its code one clock late. The latch changes at the falling edge. The bias is
  // off while STBY is high and the replica stays off for REPLICA_WAKE_NS after STBY falls; the
  // comparator then reports not above (0), and cmp_off marks the level latched so. A comparator
  // stuck on a stage reports stuck_level whenever that stage's replica is selected.
  always @(posedge clk) begin
    rep1 <= code1 + (half === 1'b1 ? 0.5 : 0.0);
    rep2 <= code2 + (half === 1'b1 ? 0.5 : 0.0);
    msel <= sel;
  end

  always @(negedge stby)
    stby_fell = $realtime;

  function automatic bit replica_off();
    replica_off = stby !== 1'b0 || $realtime < stby_fell + REPLICA_WAKE_NS;
  endfunction

  always @(negedge clk)
    if (en !== 1'b1) begin
      cmp <= 1'bx;
      cmp_off <= 1'b0;
    end else begin
      cmp_off <= replica_off();
      if (msel ? stuck2 : stuck1)
        cmp <= stuck_level;
      else if (replica_off())
        cmp <= 1'b0;
      else if (scramble)
        cmp <= $random(scramble_seed) & 1;
      else
        cmp <= above(msel ? rep2 : rep1, msel ? thr2 : thr1, offset_mv);
    end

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

  function automatic bit at_rail(input int code);
    at_rail = code == 0 || code == 31;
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

  // A phase of the clock period for a STBY edge, away from both clock edges (a rising edge would
  // race the capture, and a falling edge 100 ns after STBY falls the replica's wake-up)
  function automatic real stby_phase();
    stby_phase = 0.5 + 49.0 * urand();
    if (stby_phase > 24.7 && stby_phase < 25.3)
      stby_phase = stby_phase + 0.6;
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
  always @(clk or code1 or code2 or sel or half or ready or fault)
    if (watch_x)
      check((^{code1, code2, sel, half, ready, fault}) !== 1'bx,
            $sformatf("unknown output code1=%b code2=%b sel=%b half=%b ready=%b fault=%b",
                      code1, code2, sel, half, ready, fault));

  function automatic string outputs();
    outputs = $sformatf("code1=%0d code2=%0d sel=%b half=%b ready=%b fault=%b",
                        code1, code2, sel, half, ready, fault);
  endfunction

  task automatic check_idle(input string where);
    check(code1 === 5'd16 && code2 === 5'd16 && sel === 1'b0 && half === 1'b0 && ready === 1'b0 &&
          fault === 1'b0,
          $sformatf("%s: %s, want idle (16, 16, 0, 0, 0, 0)", where, outputs()));
  endtask

  // Outputs after rising edge n of a search against the reference's schedule
  task automatic check_cycle(input int n, input string what);
    logic [4:0] want1;
    logic [4:0] want2;
    logic       want_sel;
    logic       want_ready;
    logic       want_fault;
    want1 = sar_code(thr1, offset_mv, decisions1(n));
    want2 = sar_code(thr2, offset_mv, decisions2(n));
    want_sel = n >= SEL_CYCLE;
    want_ready = n >= READY_CYCLES;
    want_fault = want_ready && (at_rail(want1) || at_rail(want2));
    check(code1 === want1 && code2 === want2 && sel === want_sel && half === want_ready &&
          ready === want_ready && fault === want_fault,
          $sformatf("%s, edge %0d: %s, want code1=%0d code2=%0d sel=%b half=%b ready=%b fault=%b",
                    what, n, outputs(), want1, want2, want_sel, want_ready, want_ready, want_fault));
  endtask

  // Ideal controller, edge by edge
  // Written from the schedule rather than from the RTL's registers: a step count from the last
  // start of the search, fed the comparator level that the DUT samples at each rising edge. The
  // search starts at edges 1 and 2 after EN rose (EN synchronised) and again at every edge k
  // before ready whose period k - 2 saw STBY high at any time, EN low or not: STBY rising in the
  // period before edge j restarts at j + 2, and STBY falling in the period before edge f restarts
  // last at f + 2. Step 1 after a start toggles; steps 2, 4 .. 20 decide bits 4 .. 0 of code1 and
  // then of code2, each keeping the bit unless the comparator reports above and setting the next
  // one; step 22 raises ready and half, and fault if either code is 0 or 31. EN low clears it all.
  int         m_edges = 0;
  int         m_step = 0;
  bit         m_seen1 = 1'b0;
  bit         m_seen2 = 1'b0;
  bit         m_stale = 1'b0;
  logic [4:0] m_code1 = MIDSCALE;
  logic [4:0] m_code2 = MIDSCALE;
  logic       m_sel = 1'b0;
  logic       m_ready = 1'b0;
  logic       m_fault = 1'b0;
  bit         watch_model = 1'b0;

  // STBY high at any time since the last rising edge, and that flag as the last edge found it
  bit stby_seen = 1'b0;
  bit edge_seen = 1'b0;

  always @(stby)
    if (stby === 1'b1)
      stby_seen = 1'b1;

  task automatic model_start();
    m_step = 0;
    m_code1 = MIDSCALE;
    m_code2 = MIDSCALE;
    m_sel = 1'b0;
    m_stale = 1'b0;
  endtask

  task automatic model_clear();
    model_start();
    m_edges = 0;
    m_seen1 = 1'b0;
    m_seen2 = 1'b0;
    m_ready = 1'b0;
    m_fault = 1'b0;
  endtask

  // Decision n (0 .. 9) on the comparator level at this edge
  task automatic model_decide(input int n);
    int b;
    logic [4:0] code;
    b = n < 5 ? 4 - n : 9 - n;
    code = n < 5 ? m_code1 : m_code2;
    check(cmp === 1'b0 || cmp === 1'b1,
          $sformatf("%s: comparator unknown at decision %0d (%b)", run_label, n, cmp));
    if (cmp === 1'b1)
      code[b] = 1'b0;
    if (b > 0)
      code[b - 1] = 1'b1;
    if (n < 5)
      m_code1 = code;
    else
      m_code2 = code;
    if (n == 4)
      m_sel = 1'b1;
    if (cmp_off)
      m_stale = 1'b1;
  endtask

  task automatic model_edge();
    bit restart;
    if (en !== 1'b1)
      model_clear();
    else begin
      m_edges++;
      restart = m_edges <= 2 || m_seen2;
      m_seen2 = m_seen1;
      m_seen1 = edge_seen;
      if (!m_ready) begin
        if (restart)
          model_start();
        else begin
          m_step++;
          if (m_step == READY_STEP) begin
            m_ready = 1'b1;
            m_fault = at_rail(m_code1) || at_rail(m_code2);
            check(!m_stale, $sformatf("%s: a decision on a replica that was off reached ready",
                                      run_label));
          end else if (m_step % 2 == 0)
            model_decide(m_step / 2 - 1);
        end
      end
    end
  endtask

  always @(posedge clk) begin
    edge_seen = stby_seen;
    stby_seen = stby === 1'b1;
    model_edge();
  end

  always @(en)
    if (en !== 1'b1)
      model_clear();

  task automatic check_model(input string where);
    check(code1 === m_code1 && code2 === m_code2 && sel === m_sel && half === m_ready &&
          ready === m_ready && fault === m_fault,
          $sformatf("%s: %s, model code1=%0d code2=%0d sel=%b half=%b ready=%b fault=%b",
                    where, outputs(), m_code1, m_code2, m_sel, m_ready, m_ready, m_fault));
  endtask

  // The outputs against the model half a nanosecond after every rising edge
  always @(posedge clk)
    if (watch_model) begin
      #0.5;
      check_model($sformatf("%s, model edge %0d", run_label, m_edges));
    end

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
    bit want_fault;
    string label;

    set_model(t1, t2, off_mv);
    want1 = sar_code(t1, off_mv, 5);
    want2 = sar_code(t2, off_mv, 5);
    want_fault = at_rail(want1) || at_rail(want2);
    runs++;
    label = $sformatf("run %0d (%s, thr1=%.3f thr2=%.3f offset=%.3f mV)", runs, what, t1, t2, off_mv);
    run_label = label;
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
    check(code1 === want1[4:0] && code2 === want2[4:0] && fault === want_fault,
          $sformatf("%s: %s, want code1=%0d code2=%0d fault=%b", label, outputs(), want1, want2,
                    want_fault));
    if (verbose)
      $display("%s: code1=%0d code2=%0d fault=%b ready_cycles=%0d", label, code1, code2, fault,
               ready_at);

    frozen_then_drop(label, 2 + pick(8));
  endtask

  // A search cut off by EN falling drop_ns after rising edge d (d = 0: 1 ns after EN rose)
  task automatic dropped_run(input real t1, input real t2, input real off_mv, input int d,
                             input real drop_ns);
    string label;

    set_model(t1, t2, off_mv);
    drops++;
    label = $sformatf("drop %0d (after edge %0d + %.1f ns, thr1=%.3f thr2=%.3f offset=%.3f mV)",
                      drops, d, drop_ns, t1, t2, off_mv);
    run_label = label;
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

  // Standby

  // Edge 0 of the next search (the rising edge before EN rises), `ahead` rising edges from now
  task automatic plan_edge0(input int ahead);
    @(posedge clk);
    edge0_at = $realtime + (ahead - 1) * PERIOD;
  endtask

  // EN rises phase_ns after edge 0, the outputs checked idle at each edge still to come before it
  task automatic raise_en_at(input real phase_ns, input string label);
    while ($realtime + PERIOD < edge0_at - 0.1) begin
      @(posedge clk);
      #0.5;
      check_idle({label, ", EN low"});
    end
    if (edge0_at + phase_ns < $realtime)
      $fatal(1, "cal_tb: EN at edge 0 + %.1f ns is in the past", phase_ns);
    #(edge0_at + phase_ns - $realtime);
    en = 1'b1;
  endtask

  // STBY rises or falls ns after rising edge e of the search, counted from edge 0 (e < 0: before)
  // The edges are planned in time order and driven by the process below (Icarus 13 shares an
  // automatic task's variables among the threads it forks, so the task forks none).
  localparam int PLAN_SIZE = 64;
  realtime plan_at [PLAN_SIZE];
  logic    plan_level [PLAN_SIZE];
  int      plan_head = 0;
  int      plan_tail = 0;

  task automatic stby_at(input int e, input real ns, input logic level);
    realtime at;
    at = edge0_at + e * PERIOD + ns;
    if (at < $realtime || (plan_tail > 0 && at <= plan_at[(plan_tail - 1) % PLAN_SIZE]))
      $fatal(1, "cal_tb: STBY edge %0d + %.1f ns is in the past or before one already planned", e, ns);
    if (plan_tail - plan_head >= PLAN_SIZE)
      $fatal(1, "cal_tb: more than %0d STBY edges planned", PLAN_SIZE);
    plan_at[plan_tail % PLAN_SIZE] = at;
    plan_level[plan_tail % PLAN_SIZE] = level;
    plan_tail++;
  endtask

  always begin
    wait (plan_tail > plan_head);
    #(plan_at[plan_head % PLAN_SIZE] - $realtime);
    if (plan_level[plan_head % PLAN_SIZE] === 1'b1 && stby !== 1'b1)
      standbys++;
    stby = plan_level[plan_head % PLAN_SIZE];
    plan_head++;
  end

  task automatic stby_pulse(input int rise_edge, input real rise_ns, input int fall_edge,
                            input real fall_ns);
    if (fall_edge * PERIOD + fall_ns <= rise_edge * PERIOD + rise_ns)
      $fatal(1, "cal_tb: STBY falls before it rises");
    stby_at(rise_edge, rise_ns, 1'b1);
    stby_at(fall_edge, fall_ns, 1'b0);
  endtask

  // The rising edge before which STBY falls when it rises with rise_edge + rise_ns and stays high
  // width_ns, given as edge and ns after it
  task automatic fall_after(input int rise_edge, input real rise_ns, input real width_ns,
                            output int fall_edge, output real fall_ns);
    real t;
    t = rise_ns + width_ns;
    fall_edge = rise_edge + $rtoi(t / PERIOD);
    fall_ns = t - (fall_edge - rise_edge) * PERIOD;
    if (fall_ns < 0.3)
      fall_ns = 0.3;
    if (fall_ns > 49.7)
      fall_ns = 49.7;
    if (fall_ns > 24.7 && fall_ns < 25.3)
      fall_ns = fall_ns + 0.6;
  endtask

  // A search from EN's rise to ready, against the schedule
  // The search starts at edges 1 and 2, and again at each edge k before ready whose period k - 2
  // saw STBY high; from the last start on it follows the schedule of a fresh search (check_cycle
  // with edge k - start + 2), ready at start + 22. At the two edges after a period that saw STBY,
  // before the start that STBY causes, decisions may rest on a replica that was off, and the
  // edge-by-edge model alone judges the outputs there.
  task automatic follow_search(input string label, output int ready_at);
    int start;
    bit seen0;
    bit seen1;
    bit seen2;
    start = 0;
    seen1 = 1'b0;
    seen2 = 1'b0;
    ready_at = 0;
    for (int k = 1; k <= SEARCH_LIMIT && ready_at == 0; k++) begin
      @(posedge clk);
      #0.5;
      seen0 = edge_seen;
      if ((k <= 2 || seen2) && k <= start + READY_STEP)
        start = k;
      if (!(seen0 && k + 2 <= start + READY_STEP) && !(seen1 && k + 1 <= start + READY_STEP))
        check_cycle(k - start + 2, $sformatf("%s, edge %0d after a start at edge %0d, schedule",
                                             label, k, start));
      if (ready === 1'b1)
        ready_at = k;
      seen2 = seen1;
      seen1 = seen0;
    end
    check(ready_at == start + READY_STEP,
          $sformatf("%s: ready after %0d edges, want %0d (last start at edge %0d)", label, ready_at,
                    start + READY_STEP, start));
  endtask

  // Ready edge of a search with one STBY pulse that rises after edge d and falls after edge r:
  // edge r + 1 is the first to find STBY low and ready comes 24 edges after it, if d is at most 21
  // (the restart at edge d + 3 comes by edge 24) and r at least 0; otherwise ready stays at 24.
  function automatic int ready_edge(input int d, input int r);
    ready_edge = d <= STBY_RESTART_LAST && r >= 0 ? r + 1 + READY_CYCLES : READY_CYCLES;
  endfunction

  // The codes after ready, frozen whatever the comparator says, while STBY stays as the pulses
  // already planned drive it; then EN falls at a random phase (a pulse still running goes on
  // with EN low) and the outputs clear without a clock edge
  task automatic frozen_then_drop(input string label, input int edges);
    logic [4:0] want1;
    logic [4:0] want2;
    logic       want_fault;
    want1 = sar_code(thr1, offset_mv, 5);
    want2 = sar_code(thr2, offset_mv, 5);
    want_fault = at_rail(want1) || at_rail(want2);
    check(code1 === want1 && code2 === want2 && ready === 1'b1 && fault === want_fault,
          $sformatf("%s: at ready %s, want code1=%0d code2=%0d fault=%b", label, outputs(), want1,
                    want2, want_fault));
    if (verbose)
      $display("%s: code1=%0d code2=%0d fault=%b", label, code1, code2, fault);
    scramble = 1'b1;
    repeat (edges) begin
      @(posedge clk);
      #0.5;
      check(code1 === want1 && code2 === want2 && sel === 1'b1 && half === 1'b1 &&
            ready === 1'b1 && fault === want_fault,
            $sformatf("%s: after ready %s, want code1=%0d code2=%0d fault=%b, sel, half and ready high",
                      label, outputs(), want1, want2, want_fault));
    end
    #(47.0 * urand());
    en = 1'b0;
    #0.2;
    check_idle({label, ", EN fell after ready"});
    scramble = 1'b0;
    wait (plan_head == plan_tail);
  endtask

  // A search with one STBY pulse that rises rise_ns after edge d and falls fall_ns after edge r
  // (d = 0: EN rose 0.2 ns after edge 0)
  task automatic standby_run(input real t1, input real t2, input real off_mv, input int d,
                             input real rise_ns, input int r, input real fall_ns, input string what);
    int ready_at;
    string label;

    set_model(t1, t2, off_mv);
    runs++;
    label = $sformatf("run %0d (%s, STBY from edge %0d + %.2f ns to edge %0d + %.2f ns, thr1=%.3f thr2=%.3f offset=%.3f mV)",
                      runs, what, d, rise_ns, r, fall_ns, t1, t2, off_mv);
    run_label = label;
    plan_edge0(1);
    raise_en_at(d == 0 ? 0.2 : 2.0 + 38.0 * urand(), label);
    stby_pulse(d, rise_ns, r, fall_ns);
    follow_search(label, ready_at);
    check(ready_at == ready_edge(d, r),
          $sformatf("%s: ready after %0d edges, want %0d", label, ready_at, ready_edge(d, r)));
    frozen_then_drop(label, r + 4 - ready_at > 2 ? r + 4 - ready_at : 2);
  endtask

  // STBY after ready: rises rise_ns after edge ready + wait_edges, stays high held_edges edges
  // and falls fall_ns after that edge; with drop_in_stby, EN falls while STBY is high
  task automatic after_ready_run(input real rise_ns, input int wait_edges, input int held_edges,
                                 input real fall_ns, input bit drop_in_stby);
    int ready_at;
    int e;
    logic [4:0] want1;
    logic [4:0] want2;
    logic       want_fault;
    string label;

    set_model(threshold(), threshold(), offset());
    runs++;
    label = $sformatf("run %0d (STBY after ready, %0d edges after it + %.2f ns, held %0d edges, to + %.2f ns%s, thr1=%.3f thr2=%.3f offset=%.3f mV)",
                      runs, wait_edges, rise_ns, held_edges, fall_ns,
                      drop_in_stby ? ", EN falls in it" : "", thr1, thr2, offset_mv);
    run_label = label;
    want1 = sar_code(thr1, offset_mv, 5);
    want2 = sar_code(thr2, offset_mv, 5);
    want_fault = at_rail(want1) || at_rail(want2);
    plan_edge0(1);
    raise_en_at(2.0 + 38.0 * urand(), label);
    follow_search(label, ready_at);
    check(ready_at == READY_CYCLES,
          $sformatf("%s: ready after %0d edges, want %0d", label, ready_at, READY_CYCLES));

    e = ready_at + wait_edges;
    stby_pulse(e, rise_ns, e + held_edges, fall_ns);
    scramble = 1'b1;
    for (int k = ready_at + 1; k <= e + held_edges + 3; k++) begin
      if (drop_in_stby && k == e + 2) begin
        #(10.0 + 30.0 * urand());
        check(stby === 1'b1, $sformatf("%s: STBY low at the drop", label));
        en = 1'b0;
        drops++;
        #0.2;
        check_idle({label, ", EN fell with STBY high"});
        break;
      end
      @(posedge clk);
      #0.5;
      check(code1 === want1 && code2 === want2 && sel === 1'b1 && half === 1'b1 &&
            ready === 1'b1 && fault === want_fault,
            $sformatf("%s, edge %0d: %s (STBY %b), want code1=%0d code2=%0d fault=%b, sel, half and ready high",
                      label, k, outputs(), stby, want1, want2, want_fault));
    end
    if (!drop_in_stby) begin
      #(47.0 * urand());
      en = 1'b0;
      #0.2;
      check_idle({label, ", EN fell after ready"});
    end
    scramble = 1'b0;
    wait (plan_head == plan_tail);
    hold_low(1);
  endtask

  // STBY with EN low, edges counted from edge 0, the rising edge before EN rises en_ns after it
  task automatic en_low_run(input int rise_edge, input real rise_ns, input int fall_edge,
                            input real fall_ns, input real en_ns, input int want_ready,
                            input string what);
    int ready_at;
    string label;

    set_model(threshold(), threshold(), offset());
    runs++;
    label = $sformatf("run %0d (%s, STBY from edge %0d + %.2f ns to edge %0d + %.2f ns, EN at edge 0 + %.2f ns, thr1=%.3f thr2=%.3f offset=%.3f mV)",
                      runs, what, rise_edge, rise_ns, fall_edge, fall_ns, en_ns, thr1, thr2,
                      offset_mv);
    run_label = label;
    plan_edge0(4);
    stby_pulse(rise_edge, rise_ns, fall_edge, fall_ns);
    raise_en_at(en_ns, label);
    follow_search(label, ready_at);
    check(ready_at == want_ready,
          $sformatf("%s: ready after %0d edges, want %0d", label, ready_at, want_ready));
    frozen_then_drop(label, 2 + pick(3));
    hold_low(pick(3));
  endtask

  // EN falls while STBY is high in a search (after edge d), stays low low_edges edges and rises
  // again with STBY still high; STBY then falls fall_ns after edge r of the new search
  task automatic en_cycled_in_stby_run(input int d, input int low_edges, input int r,
                                       input real fall_ns);
    int ready_at;
    string label;

    set_model(threshold(), threshold(), offset());
    runs++;
    label = $sformatf("run %0d (EN cycled in STBY, STBY after edge %0d, EN low %0d edges, STBY falls after edge %0d + %.2f ns of the new search, thr1=%.3f thr2=%.3f offset=%.3f mV)",
                      runs, d, low_edges, r, fall_ns, thr1, thr2, offset_mv);
    run_label = label;
    plan_edge0(1);
    raise_en_at(2.0 + 38.0 * urand(), label);
    stby_at(d, stby_phase(), 1'b1);
    for (int k = 1; k <= d + 1; k++) begin
      @(posedge clk);
      #0.5;
      if (k <= d)
        check_cycle(k, label);
    end
    #(2.0 + 45.0 * urand());
    en = 1'b0;
    drops++;
    #0.2;
    check_idle({label, ", EN fell with STBY high"});

    plan_edge0(low_edges);
    stby_at(r, fall_ns, 1'b0);
    raise_en_at(r == 0 ? 0.2 : 2.0 + 38.0 * urand(), label);
    follow_search(label, ready_at);
    check(ready_at == r + 1 + READY_CYCLES,
          $sformatf("%s: ready after %0d edges, want %0d", label, ready_at, r + 1 + READY_CYCLES));
    frozen_then_drop(label, 2 + pick(3));
    hold_low(pick(3));
  endtask

  // Several STBY pulses in one search at random edges, phases and widths
  task automatic several_standby_run();
    int ready_at;
    int pulses;
    int e;
    int fall_edge;
    real rise_ns;
    real fall_ns;
    string label;

    set_model(threshold(), threshold(), offset());
    runs++;
    label = $sformatf("run %0d (several STBY pulses, thr1=%.3f thr2=%.3f offset=%.3f mV)",
                      runs, thr1, thr2, offset_mv);
    run_label = label;
    plan_edge0(1);
    raise_en_at(2.0 + 38.0 * urand(), label);
    pulses = 2 + pick(3);
    e = 1 + pick(10);
    for (int i = 0; i < pulses; i++) begin
      rise_ns = stby_phase();
      if (pick(3) == 0)
        fall_after(e, rise_ns, 0.3 + (49.4 - rise_ns) * urand(), fall_edge, fall_ns);
      else
        fall_after(e, rise_ns, 0.5 + 5.0 * PERIOD * urand(), fall_edge, fall_ns);
      if (fall_edge == e && fall_ns <= rise_ns)
        fall_ns = rise_ns + 0.2;
      if (verbose)
        $display("%s: STBY from edge %0d + %.2f ns to edge %0d + %.2f ns", label, e, rise_ns,
                 fall_edge, fall_ns);
      stby_pulse(e, rise_ns, fall_edge, fall_ns);
      e = fall_edge + 1 + pick(12);
    end
    follow_search(label, ready_at);
    frozen_then_drop(label, 2 + pick(3));
    hold_low(pick(3));
  endtask

  // A comparator stuck on one stage or both. A comparator stuck high reads every level as above,
  // as a threshold below the whole range would, and one stuck low none, as a threshold above it;
  // the reference takes such thresholds (-40 and 1000).
  task automatic stuck_run(input bit on1, input bit on2, input bit level, input real other);
    real t1;
    real t2;
    string how;
    string where;
    t1 = on1 ? (level ? -40.0 : 1000.0) : other;
    t2 = on2 ? (level ? -40.0 : 1000.0) : other;
    how = level ? "high" : "low";
    where = on1 && on2 ? "both stages" : on1 ? "stage 1" : "stage 2";
    stuck1 = on1;
    stuck2 = on2;
    stuck_level = level;
    complete_run(t1, t2, 0.0, 1'b0, {"comparator stuck ", how, " on ", where});
    stuck1 = 1'b0;
    stuck2 = 1'b0;
    hold_low(1 + pick(2));
  endtask

  initial begin
    int r;
    int kind;
    real fall_ns;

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
    watch_model = 1'b1;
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

    // FAULT: one code or both at a rail, thresholds far beyond both ends, and a code one step
    // inside each rail (no fault)
    complete_run(-6.0, 15.5, 0.0, 1'b0, "fault, code1 at 0");
    complete_run(37.0, 15.5, 0.0, 1'b0, "fault, code1 at 31");
    complete_run(15.5, -6.0, 0.0, 1'b0, "fault, code2 at 0");
    complete_run(15.5, 37.0, 0.0, 1'b0, "fault, code2 at 31");
    complete_run(-6.0, 37.0, 0.0, 1'b0, "fault, both at a rail");
    complete_run(37.0, 37.0, 0.0, 1'b0, "fault, both at 31");
    complete_run(-6.0, -6.0, 0.0, 1'b0, "fault, both at 0");
    complete_run(1.5, 29.5, 0.0, 1'b0, "no fault, one step inside the rails");
    complete_run(29.5, 1.5, 0.0, 1'b0, "no fault, one step inside the rails");
    complete_run(1.2, 30.8, 0.0, 1'b0, "no fault, one step inside the rails");

    // A comparator stuck high and stuck low, on each stage and on both
    for (int level = 0; level < 2; level++) begin
      stuck_run(1'b1, 1'b0, level, 2.0 + 27.0 * urand());
      stuck_run(1'b0, 1'b1, level, 2.0 + 27.0 * urand());
      stuck_run(1'b1, 1'b1, level, 0.0);
    end

    // STBY rising after each edge of the search at several phases, falling in the same period
    // before any edge sees it, after one edge, after two, or several edges later
    for (int d = 0; d <= STBY_LAST; d++)
      for (int p = 0; p < PHASES; p++) begin
        kind = (d + p) % 4;
        r = kind == 3 ? d + 3 + pick(4) : d + kind;
        fall_ns = kind == 0 ? (drop_phase[p] + 49.8) / 2.0 : drop_phase[(p + kind + 2) % PHASES];
        standby_run(threshold(), threshold(), offset(), d, drop_phase[p], r, fall_ns,
                    kind == 0 ? "STBY shorter than a period" : "STBY over edges");
        hold_low(pick(3));
      end

    // STBY falling after each edge of the search at several phases, from a rise two edges before
    for (int r0 = 2; r0 <= STBY_LAST; r0++)
      for (int p = 0; p < PHASES; p++) begin
        standby_run(threshold(), threshold(), offset(), r0 - 2, stby_phase(), r0, drop_phase[p],
                    "STBY falling");
        hold_low(pick(3));
      end

    // STBY after ready: shorter than a period, over one edge, and held several periods, with
    // EN falling after STBY and, when held, while STBY is still high
    for (int p = 0; p < PHASES; p++) begin
      after_ready_run(drop_phase[p], 1 + pick(3), 0, (drop_phase[p] + 49.8) / 2.0, 1'b0);
      after_ready_run(drop_phase[p], 1 + pick(3), 1, drop_phase[(p + 3) % PHASES], 1'b0);
      after_ready_run(drop_phase[p], 1 + pick(3), 3 + pick(6), drop_phase[(p + 1) % PHASES], 1'b0);
      after_ready_run(drop_phase[p], 1 + pick(3), 3 + pick(6), drop_phase[(p + 2) % PHASES], 1'b1);
    end

    // STBY while EN is low: a pulse that an edge with STBY low follows before EN rises leaves
    // the search as it is; one that falls in the period in which EN rises restarts it at edge 3
    for (int p = 0; p < PHASES; p++) begin
      en_low_run(-3, drop_phase[p], -2, drop_phase[(p + 2) % PHASES], 2.0 + 38.0 * urand(),
                 READY_CYCLES, "STBY over edges with EN low");
      en_low_run(-2, drop_phase[p], -2, (drop_phase[p] + 49.8) / 2.0, 2.0 + 38.0 * urand(),
                 READY_CYCLES, "STBY with EN low, shorter than a period");
      en_low_run(-3, drop_phase[p], 0, 1.0 + 10.0 * urand(), 12.0 + 30.0 * urand(),
                 READY_CYCLES + 1, "STBY falling just before EN rises");
      en_low_run(0, 0.5 + 5.0 * urand(), 0, 6.0 + 5.0 * urand(), 12.0 + 30.0 * urand(),
                 READY_CYCLES + 1, "STBY shorter than a period just before EN rises");
    end

    // EN rising while STBY is high, STBY falling after each of the first edges at several phases
    for (int r0 = 0; r0 <= 6; r0++)
      for (int p = 0; p < PHASES; p++)
        en_low_run(-2, stby_phase(), r0, drop_phase[p], r0 == 0 ? 0.2 : 2.0 + 38.0 * urand(),
                   r0 + 1 + READY_CYCLES, "EN rising while STBY is high");

    // EN falling while STBY is high in a search, and rising again before STBY falls
    for (int d = 1; d <= 21; d += 4)
      for (int r0 = 0; r0 <= 3; r0++)
        en_cycled_in_stby_run(d, 1 + pick(3), r0, drop_phase[(d + r0) % PHASES]);

    // Several pulses in one search
    for (int i = 0; i < SEVERAL_STBY_RUNS; i++)
      several_standby_run();

    watch_x = 1'b0;
    watch_model = 1'b0;
    $display("cal_tb: %s runs=%0d drops=%0d standbys=%0d checks=%0d errors=%0d",
             errors == 0 ? "PASS" : "FAIL", runs, drops, standbys, checks, errors);
    $finish;
  end

endmodule
