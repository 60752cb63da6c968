// =============================================================================
// sequencer.sv  Power-down and wake-up sequencer
// =============================================================================

module sequencer (
  input  logic clk,
  input  logic pd,
  input  logic rst_n,
  output logic sleep,
  output logic clamp,
  output logic ready
);

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  // The state is {sleep, clamp, grant}, one flip-flop each, so SLEEP comes
  // straight from a flip-flop and CLAMP through one inverting gate, and neither
  // glitches. CLAMP is kept inverted, so that every flip-flop resets to 0 in
  // WAKE.
  //
  //   ACTIVE 001   DRAIN 000   WAKE 010   ASLEEP 110
  logic grant;
  logic clamp_n;
  logic hold;
  logic sleep_n_next;
  logic sleep_next;
  logic clamp_n_next;
  logic grant_next;

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------

  // ACTIVE -> DRAIN -> WAKE -> ASLEEP while PD is high, ASLEEP -> WAKE ->
  // ACTIVE once it is low, and DRAIN -> ACTIVE on a short request.
  //
  //   sleep_next   = pd & (clamp | sleep)
  //   clamp_next   = sleep | (pd & ~(grant & ~clamp))
  //   grant_next   = ~pd & ~sleep
  //
  // A code with SLEEP always goes on to one with CLAMP and without grant, and
  // SLEEP rises only from a clamped code, so every code, legal or not, reaches
  // ACTIVE only through WAKE once the header has been off.
  //
  // The gates are placed by hand so that asleep (PD high, state ASLEEP) each
  // one sits in its least leaking input state: the NAND gates with their
  // inputs low, the NOR, AOI and OAI gates with every input high. A NAND with
  // both inputs on one net stands in for an inverter, because its series
  // pull-down leaks 0.5 nA there against 1.4 nA for inv_1, and the NOR of
  // grant takes sleep twice for a stack of three off devices (0.8 nA against
  // 1.3 nA).
  sg13g2_nand2_1 clamp_inverter (
    .A (clamp_n),
    .B (clamp_n),
    .Y (clamp)
  );

  sg13g2_nor3_1 grant_gate (
    .A (pd),
    .B (sleep),
    .C (sleep),
    .Y (grant_next)
  );

  sg13g2_nand2_1 hold_gate (
    .A (grant),
    .B (clamp_n),
    .Y (hold)
  );

  sg13g2_a21oi_1 clamp_gate (
    .A1 (pd),
    .A2 (hold),
    .B1 (sleep),
    .Y  (clamp_n_next)
  );

  sg13g2_o21ai_1 sleep_gate (
    .A1 (clamp),
    .A2 (sleep),
    .B1 (pd),
    .Y  (sleep_n_next)
  );

  sg13g2_nand2_1 sleep_inverter (
    .A (sleep_n_next),
    .B (sleep_n_next),
    .Y (sleep_next)
  );

  // RST_N is released synchronously to clk by the system, so the first edge
  // after the release is edge m+1 and no release flip-flops are needed.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) {sleep, clamp_n, grant} <= 3'b000;
    else        {sleep, clamp_n, grant} <= {sleep_next, clamp_n_next, grant_next};
  end

  // ---------------------------------------------------------------------------
  // READY
  // ---------------------------------------------------------------------------

  // Latch open while clk is low: grant settles in the high phase, so READY
  // moves only after a falling edge and is steady around every rising edge.
  // The kit latch with reset is placed by hand, because synthesis folds the
  // reset into the gate and data of a plain latch and adds two gates.
  sg13g2_dllrq_1 ready_latch (
    .D       (grant),
    .GATE_N  (clk),
    .RESET_B (rst_n),
    .Q       (ready)
  );

endmodule
