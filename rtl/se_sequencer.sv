// Pulse sequencer of the sonedge transmitter.
//
// en and trig pass separate two-flop synchronisers, and a synchronised trig
// edge is held as a pending request. A request starts a five-step Johnson
// count (SHARE, SHARE, FIRE, RECHARGE, RECHARGE) on a gated clock, which
// stops again in READY. en or rst_n low clears all flops without a clock edge.
// The share and precharge drivers are kit cells wired as an interlock.

module se_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       trig,
  input  logic [9:0] code,
  output logic [9:0] pre_hi,
  output logic [9:0] pre_lo,
  output logic       share,
  output logic       arm,
  output logic       fire,
  output logic       ready
);

  logic       sync_reset_n;
  logic       wake_meta, awake;
  logic       trig_meta, trig_sync, trig_last;
  logic       pending, pending_next;
  logic       trig_rise, request, start;
  logic [2:0] state;
  logic       busy, clock_enable, gated_clk;
  logic       share_late;
  logic       precharge_block;
  logic [9:0] code_n;
  logic [4:0] lines_low;
  logic       lines_quiet;

  assign sync_reset_n = rst_n & en;

  // en synchroniser
  always_ff @(posedge clk or negedge sync_reset_n)
    if (!sync_reset_n) begin
      wake_meta <= 1'b0;
      awake     <= 1'b0;
    end else begin
      wake_meta <= 1'b1;
      awake     <= wake_meta;
    end

  // trig synchroniser and request

  // The trig flops are released by en itself, not by awake, so that a trig
  // sent with en or just after it is already on its way. A trig that is
  // still high when the first clk edge arrives counts as a rising edge.
  always_ff @(posedge clk or negedge sync_reset_n)
    if (!sync_reset_n) begin
      trig_meta <= 1'b0;
      trig_sync <= 1'b0;
      trig_last <= 1'b0;
      pending   <= 1'b0;
      ready     <= 1'b0;
    end else begin
      trig_meta <= trig;
      trig_sync <= trig_meta;
      trig_last <= trig_sync;
      pending   <= pending_next;
      ready     <= wake_meta & ~pending_next;
    end

  assign busy         = |state;
  assign trig_rise    = trig_sync & ~trig_last;
  assign request      = pending | trig_rise;
  assign start        = awake & ~busy & request;
  assign pending_next = request & ~(awake & ~busy);
  assign clock_enable = busy | start;

  // state register on the gated clock
  sg13g2_lgcp_1 clock_gate (.GCLK(gated_clk), .CLK(clk), .GATE(clock_enable));

  // IDLE 000, SHARE 100 110, FIRE 111, RECHARGE 011 001
  always_ff @(posedge gated_clk or negedge awake)
    if (!awake) state <= 3'b000;
    else        state <= {~state[0], state[2:1]};

  // These decodes are glitch-free because the Johnson code changes one bit per step.
  // arm holds through the first RECHARGE step, so fire falls half a cycle before arm and
  // the return edge has released every step shifter before its precharge opens.
  assign arm = state[0] & (state[2] | state[1]);

  // half-cycle steps
  always_ff @(negedge gated_clk or negedge awake)
    if (!awake) begin
      share_late <= 1'b0;
      fire       <= 1'b0;
    end else begin
      share_late <= state[2];
      fire       <= state[2] & state[0];
    end

  // share and precharge drivers

  // Kit cells keep the interlock through synthesis. share waits for all
  // precharge lines to be low, and the precharge lines wait for share.
  sg13g2_or3_1 precharge_gate (
    .X(precharge_block), .A(state[2]), .B(state[1]), .C(share)
  );

  for (genvar bit_index = 0; bit_index < 10; bit_index++) begin : precharge
    sg13g2_inv_1 code_invert (.Y(code_n[bit_index]), .A(code[bit_index]));

    // Each line waits for the other line of its bit to be low.
    sg13g2_nor3_1 high_driver (
      .Y(pre_hi[bit_index]),
      .A(precharge_block), .B(code_n[bit_index]), .C(pre_lo[bit_index])
    );
    sg13g2_nor3_1 low_driver (
      .Y(pre_lo[bit_index]),
      .A(precharge_block), .B(code[bit_index]), .C(pre_hi[bit_index])
    );
  end

  for (genvar group = 0; group < 5; group++) begin : quiet
    sg13g2_nor4_1 lines_nor (
      .Y(lines_low[group]),
      .A(pre_hi[2*group]), .B(pre_lo[2*group]),
      .C(pre_hi[2*group+1]), .D(pre_lo[2*group+1])
    );
  end

  sg13g2_and4_1 quiet_and (
    .X(lines_quiet),
    .A(lines_low[0]), .B(lines_low[1]), .C(lines_low[2]), .D(lines_low[3])
  );
  sg13g2_and4_1 share_and (
    .X(share), .A(state[2]), .B(share_late), .C(lines_low[4]), .D(lines_quiet)
  );

endmodule
