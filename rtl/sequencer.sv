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
  // States as {sleep, clamp, grant}
  // ---------------------------------------------------------------------------

  // Wake and reset share one state, with the header on and the clamps still
  // set, so a reset during power-down never skips the rail restore.
  localparam logic [2:0] ACTIVE  = 3'b001;
  localparam logic [2:0] DRAIN   = 3'b000;
  localparam logic [2:0] WAKE    = 3'b010;
  localparam logic [2:0] ASLEEP  = 3'b110;

  logic [1:0] release_sync;
  logic       running;
  logic       grant;
  logic       clamp_n;
  logic [2:0] state;
  logic [2:0] next_state;

  // CLAMP is kept inverted, so every state flip-flop resets to 0 and keeps
  // its own name in the netlist for the benches' initial conditions.
  assign clamp   = ~clamp_n;
  assign state   = {sleep, clamp, grant};
  assign running = release_sync[1];

  // ---------------------------------------------------------------------------
  // Reset release
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};
  end

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------

  // A request that changes during entry or wake-up moves on to the end state
  // it now asks for. Leaving ASLEEP always passes WAKE.
  always_comb begin
    case (state)
      ACTIVE:  next_state = pd ? DRAIN  : ACTIVE;
      DRAIN:   next_state = pd ? WAKE   : ACTIVE;
      WAKE:    next_state = pd ? ASLEEP : ACTIVE;
      ASLEEP:  next_state = pd ? ASLEEP : WAKE;
      default: next_state = WAKE;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)       {sleep, clamp_n, grant} <= WAKE ^ 3'b010;
    else if (running) {sleep, clamp_n, grant} <= next_state ^ 3'b010;
  end

  // ---------------------------------------------------------------------------
  // READY
  // ---------------------------------------------------------------------------

  // Latch open while clk is low: grant settles in the high phase, so READY
  // moves only after a falling edge and is steady around every rising edge.
  always_latch begin
    if (!rst_n)   ready = 1'b0;
    else if (!clk) ready = grant;
  end

endmodule
