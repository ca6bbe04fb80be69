`timescale 1ns/1ps

module tb_se_sequencer_reset;

  localparam real PERIOD = 10.0;

  logic       clk, rst_n, en, trig;
  logic [9:0] code;
  wire  [9:0] pre_hi, pre_lo;
  wire        share, arm, fire, ready;
  wire [23:0] outputs = {pre_hi, pre_lo, share, arm, fire, ready};
  logic       clock_on = 1'b0;

  se_sequencer dut (
    .clk(clk), .rst_n(rst_n), .en(en), .trig(trig), .code(code),
    .pre_hi(pre_hi), .pre_lo(pre_lo), .share(share), .arm(arm),
    .fire(fire), .ready(ready)
  );

  int unknown_outputs = 0;
  int failures = 0;

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  function automatic int count_unknown();
    int count;
    count = 0;
    foreach (outputs[index])
      if ($isunknown(outputs[index])) count++;
    return count;
  endfunction

  task automatic look(input string label, input bit awake_expected);
    int count;
    count = count_unknown();
    unknown_outputs += count;
    if (count != 0)
      $display("FAIL %0t ps: %s: %0d unknown outputs (%b)", $time, label, count, outputs);
    if (share !== 1'b0 || arm !== 1'b0 || fire !== 1'b0 ||
        ready !== awake_expected || pre_hi !== code || pre_lo !== ~code) begin
      failures++;
      $display("FAIL %0t ps: %s: wrong levels", $time, label);
    end
  endtask

  initial begin
    // power-up: rst_n high, everything else unknown until en goes low
    rst_n = 1'b1;
    #10;
    code = 10'b01_1010_0110;
    en = 1'b0;
    #1 look("power-up, en low, clk unknown", 0);
    clk = 1'b0;
    trig = 1'b0;
    #10 look("power-up, en low, clk low", 0);
    code = ~code;
    #1 look("power-up, code changed while asleep", 0);

    // power-up again with en high and rst_n low
    rst_n = 1'bx;
    en = 1'bx;
    clk = 1'bx;
    trig = 1'bx;
    #10;
    rst_n = 1'b0;
    en = 1'b1;
    #1 look("reset asserted, en high, clk unknown", 0);
    clk = 1'b0;
    trig = 1'b0;
    clock_on = 1'b1;
    #(5 * PERIOD) look("reset asserted, clk running", 0);

    // normal reset release and one pulse
    rst_n = 1'b1;
    #(5 * PERIOD) look("reset released", 1);
    #2.5 trig = 1'b1;
    #(1.2 * PERIOD) trig = 1'b0;
    fork
      begin : watch
        @(posedge fire);
      end
      begin : timeout
        #(20 * PERIOD);
        failures++;
        $display("FAIL %0t ps: no pulse after reset", $time);
      end
    join_any
    disable watch;
    disable timeout;
    if (count_unknown() != 0) begin
      unknown_outputs += count_unknown();
      $display("FAIL %0t ps: unknown outputs at fire", $time);
    end
    #(10 * PERIOD) look("after one pulse", 1);

    // sleep with the clock stopped
    @(negedge clk);
    clock_on = 1'b0;
    en = 1'b0;
    #1 look("en low", 0);
    #(10 * PERIOD) look("asleep", 0);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #100us;
    $display("FAIL: bench did not finish within 100 us of simulated time");
    $fatal(1);
  end

endmodule
