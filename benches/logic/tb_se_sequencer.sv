`timescale 1ns/1ps

module tb_se_sequencer;

  localparam real PERIOD     = 10.0;
  localparam real TRIG_WIDTH = 12.0;
  localparam real LIMIT_NS   = 100.0;

  logic       ref_clk = 1'b0;
  logic       clock_on = 1'b0, held = 1'b0;
  logic       rst_n, en, trig = 1'b0;
  logic [9:0] code = 10'b10_1100_1010;
  wire        clk;
  wire  [9:0] pre_hi, pre_lo;
  wire        share, arm, fire, ready;

  se_sequencer dut (
    .clk(clk), .rst_n(rst_n), .en(en), .trig(trig), .code(code),
    .pre_hi(pre_hi), .pre_lo(pre_lo), .share(share), .arm(arm),
    .fire(fire), .ready(ready)
  );

  // host clock

  // The host stops clk at its present level. It restarts clk only once the
  // free-running reference is back at that level, which keeps a restart from
  // making an edge.
  always #(PERIOD / 2) ref_clk = ~ref_clk;
  assign clk = clock_on ? ref_clk : held;

  always @(posedge en) begin
    if (ref_clk !== held) @(ref_clk);
    if (en) clock_on = 1'b1;
  end

  // bookkeeping
  int failures = 0;
  int checks = 0;
  int fires = 0;
  realtime t_en, t_ready;
  realtime en_to_fire_min = 1.0e9, en_to_fire_max = 0.0;

  wire        pre_any = |{pre_hi, pre_lo};
  wire [23:0] outputs = {pre_hi, pre_lo, share, arm, fire, ready};

  task automatic fail(input string what);
    failures++;
    if (failures <= 30) $display("FAIL %0t ps: %s", $time, what);
  endtask

  task automatic expect_true(input bit condition, input string what);
    checks++;
    if (!condition) fail(what);
  endtask

  task automatic expect_time(input realtime actual, input realtime expected, input string what);
    checks++;
    if (actual < expected - 0.01 || actual > expected + 0.01)
      fail($sformatf("%s: %0.2f ns, expected %0.2f ns", what, actual, expected));
  endtask

  // The state register's clock is the one inner net the benches look at.
  int gated_edges = 0;
  always @(posedge dut.gated_clk) gated_edges++;

  int ready_drops = 0;
  always @(negedge ready) if (en && rst_n) ready_drops++;

  // first clk rising edge after en
  realtime t_first_edge;
  always @(posedge en) begin
    @(posedge clk);
    t_first_edge = $realtime;
  end

  always @(posedge en) t_en = $realtime;
  always @(posedge ready) t_ready = $realtime;

  // interlocks, checked at every delta
  bit forcing = 0;

  always @(pre_hi or pre_lo or share) if (!forcing) begin
    if (|(pre_hi & pre_lo)) fail("pre_hi and pre_lo of one bit both high");
    if (share === 1'b1 && pre_any === 1'b1) fail("share high together with a precharge line");
  end

  always @(posedge pre_any) if (!forcing) begin
    checks++;
    if (share !== 1'b0) fail("a precharge line rose while share was not low");
  end

  always @(posedge share) if (!forcing) begin
    checks++;
    if (pre_any !== 1'b0) fail("share rose while a precharge line was high");
  end

  always @(posedge fire) begin
    fires++;
    checks++;
    if (arm !== 1'b1) fail("fire rose while arm was low");
  end

  always @(negedge fire) begin
    checks++;
    if (en && rst_n && arm !== 1'b1) fail("fire fell after arm");
  end

  always @(negedge arm) begin
    checks++;
    if (fire !== 1'b0) fail("arm fell while fire was high");
  end

  // sampled checks, off the clock grid
  initial begin
    #1.25;
    forever begin
      if ($isunknown(outputs)) fail($sformatf("an output is unknown: %b", outputs));
      #1;
    end
  end

  // pulse shape

  // A pulse that ends with en still high is checked step by step.
  realtime t_open, t_share_on, t_arm_on, t_fire_on, t_arm_off, t_share_off, t_fire_off;
  realtime t_close = -1.0e9;
  bit in_pulse = 0;

  always @(negedge pre_any) if (en && rst_n && !forcing) begin
    if (t_close > 0.0)
      expect_true($realtime - t_close >= 2 * PERIOD - 0.01,
                  $sformatf("precharge closed only %0.2f ns between pulses", $realtime - t_close));
    t_open = $realtime;
    in_pulse = 1;
  end

  always @(posedge share) t_share_on = $realtime;
  always @(posedge arm)   t_arm_on = $realtime;
  always @(posedge fire)  t_fire_on = $realtime;
  always @(negedge arm)   t_arm_off = $realtime;
  always @(negedge share) t_share_off = $realtime;
  always @(negedge fire)  t_fire_off = $realtime;

  always @(negedge en or negedge rst_n) begin
    in_pulse = 0;
    t_close = -1.0e9;
  end

  always @(posedge pre_any) if (en && rst_n && in_pulse && !forcing) begin
    in_pulse = 0;
    t_close = $realtime;
    expect_time(t_share_on - t_open, PERIOD / 2, "precharge open to share closed");
    expect_time(t_arm_on - t_open, 2 * PERIOD, "SHARE length");
    expect_time(t_fire_on - t_arm_on, PERIOD / 2, "arm to fire rising");
    expect_time(t_share_off - t_arm_on, PERIOD, "FIRE length");
    expect_time(t_fire_off - t_share_off, PERIOD / 2, "share open to fire falling");
    expect_time(t_arm_off - t_fire_off, PERIOD / 2, "fire falling to arm low");
    expect_time(t_close - t_arm_off, 0.0, "arm low to precharge closed");
    expect_time(t_close - t_share_off, PERIOD, "share open to precharge closed");
  end

  // stimulus helpers

  task automatic at_phase(input real phase);
    @(posedge ref_clk);
    #(phase);
  endtask

  // Wait for a rising fire or falling pre_any, at most LIMIT_NS.
  task automatic wait_for(input bit for_fire, input string label);
    bit seen;
    seen = 0;
    fork
      begin : watch
        if (for_fire) @(posedge fire);
        else          @(negedge pre_any);
        seen = 1;
      end
      #(LIMIT_NS);
    join_any
    disable watch;
    expect_true(seen, $sformatf("%s: no %s within %0.0f ns", label,
                                for_fire ? "fire" : "precharge opening", LIMIT_NS));
  endtask

  task automatic send_trig();
    trig = 1'b1;
    #(TRIG_WIDTH);
    trig = 1'b0;
  endtask

  task automatic check_sleep(input string label);
    checks++;
    if (share !== 1'b0 || arm !== 1'b0 || fire !== 1'b0 || ready !== 1'b0 ||
        pre_hi !== code || pre_lo !== ~code)
      fail($sformatf("%s: not at SLEEP levels (share %b arm %b fire %b ready %b pre_hi %b pre_lo %b)",
                     label, share, arm, fire, ready, pre_hi, pre_lo));
  endtask

  task automatic check_ready(input string label);
    checks++;
    if (share !== 1'b0 || arm !== 1'b0 || fire !== 1'b0 || ready !== 1'b1 ||
        pre_hi !== code || pre_lo !== ~code)
      fail($sformatf("%s: not at READY levels", label));
  endtask

  // Drop en and stop clk at its present level, as the host does.
  task automatic drop_now(input string label);
    int edges;
    held = clk;
    clock_on = 1'b0;
    en = 1'b0;
    edges = 0;
    fork
      begin : count
        forever @(clk) edges++;
      end
      #1;
    join_any
    disable count;
    expect_true(edges == 0, $sformatf("%s: clk moved after en fell", label));
    check_sleep(label);
  endtask

  task automatic sleep_on(input bit rising, input string label);
    if (rising) @(posedge clk);
    else        @(negedge clk);
    drop_now(label);
  endtask

  task automatic idle_wake(input string label);
    int start_count, start_edges;
    start_count = fires;
    start_edges = gated_edges;
    at_phase(3.5);
    en = 1'b1;
    #(15 * PERIOD);
    expect_true(fires == start_count, $sformatf("%s: pulse without trig", label));
    expect_true(gated_edges == start_edges, $sformatf("%s: state register clocked in READY", label));
    check_ready(label);
    sleep_on(0, label);
  endtask

  // One wake with one trig at trig_delay from en (negative: before en).
  task automatic wake_with_trig(input real phase, input real trig_delay, input bit measure,
                                input string label);
    int start_count;
    realtime fired;
    start_count = fires;
    at_phase(phase);
    if (trig_delay < 0.0) begin
      trig = 1'b1;
      #(-trig_delay);
      en = 1'b1;
      #(TRIG_WIDTH);
      trig = 1'b0;
    end else begin
      en = 1'b1;
      #(trig_delay);
      send_trig();
    end
    if (fire !== 1'b1) wait_for(1, label);
    fired = $realtime - t_en;
    if (trig_delay <= 0.0) begin
      expect_time($realtime - t_first_edge, 4.5 * PERIOD, {label, ": first clk edge to fire"});
      expect_time(t_ready - t_first_edge, PERIOD, {label, ": first clk edge to ready"});
    end
    expect_true(fired <= LIMIT_NS, $sformatf("%s: en to fire %0.2f ns", label, fired));
    if (measure) begin
      if (fired < en_to_fire_min) en_to_fire_min = fired;
      if (fired > en_to_fire_max) en_to_fire_max = fired;
    end
    #(10 * PERIOD);
    expect_true(fires == start_count + 1, $sformatf("%s: %0d pulses, expected 1", label, fires - start_count));
    check_ready(label);
    sleep_on(0, label);
  endtask

  // A trig at offset from the first pulse's precharge opening, then an optional third.
  // ready must fall once for each trig that is still pending when RECHARGE ends.
  task automatic pulse_pair(input real offset, input real third, input int expected,
                            input int drops, input string label);
    int start_count, start_drops;
    start_count = fires;
    at_phase(1.5);
    en = 1'b1;
    #(4 * PERIOD);
    send_trig();
    wait_for(0, label);
    start_drops = ready_drops;
    fork
      begin
        #(offset);
        send_trig();
      end
      if (third > 0.0) begin
        #(third);
        send_trig();
      end
    join
    #(20 * PERIOD);
    expect_true(fires == start_count + expected,
                $sformatf("%s: %0d pulses, expected %0d", label, fires - start_count, expected));
    expect_true(ready_drops == start_drops + drops,
                $sformatf("%s: ready fell %0d times while a trig was pending", label,
                          ready_drops - start_drops));
    check_ready(label);
    sleep_on(1, label);
  endtask

  // Drop en in a given step of a pulse, on a rising or falling clk edge.
  task automatic drop_in_pulse(input int step, input bit rising, input string label);
    at_phase(6.5);
    en = 1'b1;
    #(4 * PERIOD);
    send_trig();
    wait_for(0, label);
    repeat (step) @(posedge clk);
    if (rising) drop_now(label);
    else        sleep_on(0, label);
    idle_wake({label, ", next wake"});
  endtask

  initial begin
    string names[5];
    real ready_delay;
    logic [9:0] forced_lines;
    names = '{"SHARE1", "SHARE2", "FIRE", "RECHARGE1", "RECHARGE2"};

    // rst_n and en start unknown so that their fall is an edge the flops see
    #0.5;
    rst_n = 1'b0;
    en = 1'b0;
    #20 rst_n = 1'b1;
    #20 check_sleep("after reset");

    // en and trig phase sweep
    for (int step = 0; step < 10; step++) begin
      real phase;
      phase = 0.5 + step;
      code = 10'h3ff & (10'h2c5 * (step + 1));
      #(3 * PERIOD);
      check_sleep($sformatf("code %b", code));
      wake_with_trig(phase, 0.0, 1, $sformatf("trig with en, phase %0.1f", phase));
      ready_delay = t_ready - t_en;
      expect_true(ready_delay > PERIOD && ready_delay <= 2 * PERIOD + 0.01,
                  $sformatf("en to ready %0.2f ns at phase %0.1f", ready_delay, phase));
      wake_with_trig(phase, -5.0, 0, $sformatf("trig 5 ns before en, phase %0.1f", phase));
      wake_with_trig(phase, ready_delay - 5.0, 0, $sformatf("trig 5 ns before ready, phase %0.1f", phase));
      wake_with_trig(phase, ready_delay + 5.0, 0, $sformatf("trig 5 ns after ready, phase %0.1f", phase));
    end

    // trig phase sweep in READY
    at_phase(0.5);
    en = 1'b1;
    #(5 * PERIOD);
    for (int step = 0; step < 10; step++) begin
      int start_count, start_edges;
      realtime sent;
      start_count = fires;
      start_edges = gated_edges;
      at_phase(0.5 + step);
      sent = $realtime;
      send_trig();
      wait_for(0, "READY sweep");
      expect_true($realtime - sent > 2 * PERIOD && $realtime - sent <= 3 * PERIOD + 0.01,
                  $sformatf("trig to SHARE %0.2f ns", $realtime - sent));
      #(10 * PERIOD);
      expect_true(fires == start_count + 1, $sformatf("READY trig at phase %0.1f", 0.5 + step));
      expect_true(gated_edges == start_edges + 6,
                  $sformatf("%0d state register clocks for one pulse", gated_edges - start_edges));
    end
    sleep_on(0, "after READY sweep");

    // trig during a pulse is held pending
    for (int step = 0; step < 5; step++) begin
      pulse_pair(step * PERIOD + 2.5, 0.0, 2, step < 3, $sformatf("trig early in %s", names[step]));
      pulse_pair(step * PERIOD + 7.5, 0.0, 2, step < 3, $sformatf("trig late in %s", names[step]));
    end

    // a second trig while one is pending merges with it
    pulse_pair(2.5, 27.5, 2, 1, "third trig during RECHARGE1");
    pulse_pair(2.5, 37.5, 2, 1, "third trig during RECHARGE2");
    pulse_pair(2.5, 47.5, 3, 2, "third trig after the second pulse started");

    // en dropped with clk in every state
    for (int rising = 0; rising < 2; rising++) begin
      string edge_name;
      edge_name = rising ? "rising" : "falling";

      at_phase(2.5);
      en = 1'b1;
      sleep_on(rising, $sformatf("drop while waking, %s edge", edge_name));
      idle_wake($sformatf("after drop while waking, %s edge", edge_name));

      at_phase(2.5);
      en = 1'b1;
      #(6 * PERIOD);
      sleep_on(rising, $sformatf("drop in READY, %s edge", edge_name));
      idle_wake($sformatf("after drop in READY, %s edge", edge_name));

      for (int step = 0; step < 5; step++)
        drop_in_pulse(step, rising, $sformatf("drop in %s, %s edge", names[step], edge_name));
    end

    // rst_n dropped during FIRE with clk running
    at_phase(4.5);
    en = 1'b1;
    #(4 * PERIOD);
    send_trig();
    @(posedge arm);
    #(PERIOD / 2 + 1);
    rst_n = 1'b0;
    #1 check_sleep("rst_n low in FIRE");
    #(3 * PERIOD);
    check_sleep("rst_n held low");
    rst_n = 1'b1;
    #(5 * PERIOD);
    check_ready("rst_n released");
    sleep_on(0, "after rst_n test");

    // interlocks under force
    forcing = 1;
    force dut.share = 1'b1;
    #1 expect_true(pre_any === 1'b0, "share forced high in SLEEP leaves a precharge line closed");
    release dut.share;
    #1 check_sleep("share released");

    // Icarus forces only whole vectors here, so the other bits are held at their levels.
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      forced_lines = 10'b1 << bit_index;
      if (code[bit_index]) begin
        forced_lines = forced_lines | pre_lo;
        force dut.pre_lo = forced_lines;
        #1 expect_true(pre_hi[bit_index] === 1'b0,
                       $sformatf("pre_lo[%0d] forced high, pre_hi stays high", bit_index));
        release dut.pre_lo;
      end else begin
        forced_lines = forced_lines | pre_hi;
        force dut.pre_hi = forced_lines;
        #1 expect_true(pre_lo[bit_index] === 1'b0,
                       $sformatf("pre_hi[%0d] forced high, pre_lo stays high", bit_index));
        release dut.pre_hi;
      end
      #1 check_sleep($sformatf("bit %0d released", bit_index));
    end

    at_phase(0.5);
    en = 1'b1;
    #(4 * PERIOD);
    send_trig();
    wait_for(0, "forced line in SHARE");
    #(PERIOD);
    expect_true(share === 1'b1, "share not closed in SHARE2");
    forced_lines = 10'b00_1000_0000;
    force dut.pre_hi = forced_lines;
    #0.5 expect_true(share === 1'b0, "pre_hi[7] forced high in SHARE, share stays closed");
    release dut.pre_hi;
    #0.5 expect_true(share === 1'b1, "share did not close again after the release");
    #(10 * PERIOD);
    forcing = 0;
    sleep_on(0, "after forced lines");

    $display("checks = %0d", checks);
    $display("pulses = %0d", fires);
    $display("en_to_fire_min_ns = %0.2f", en_to_fire_min);
    $display("en_to_fire_max_ns = %0.2f", en_to_fire_max);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1ms;
    $display("FAIL: bench did not finish within 1 ms of simulated time");
    $fatal(1);
  end

endmodule
