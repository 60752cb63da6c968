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

  // The state is {sleep, clamp, grant}, one flip-flop each, so SLEEP and CLAMP
  // come straight from a flip-flop and never glitch. CLAMP is kept inverted,
  // so that every flip-flop resets to 0 in WAKE.
  //
  //   ACTIVE 001   DRAIN 000   WAKE 010   ASLEEP 110
  logic grant;
  logic clamp_n;
  logic sleep_next;
  logic clamp_next;
  logic grant_next;

  assign clamp = ~clamp_n;

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------

  // ACTIVE -> DRAIN -> WAKE -> ASLEEP while PD is high, ASLEEP -> WAKE ->
  // ACTIVE once it is low, and DRAIN -> ACTIVE on a short request.
  // SLEEP rises only from a clamped state without grant, and a state with
  // SLEEP always goes on to one with CLAMP, so every code, legal or not,
  // reaches ACTIVE only through WAKE once the header has been off.
  assign sleep_next = pd & clamp & ~grant;
  assign clamp_next = sleep | (pd & ~grant);
  assign grant_next = ~pd & ~sleep;

  // RST_N is released synchronously to clk by the system, so the first edge
  // after the release is edge m+1 and no release flip-flops are needed.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) {sleep, clamp_n, grant} <= 3'b000;
    else        {sleep, clamp_n, grant} <= {sleep_next, ~clamp_next, grant_next};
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
