// =============================================================================
// reset_tb.sv  Sequencer reset from an unknown state
// =============================================================================

`timescale 1ns / 10ps

module reset_tb;

  localparam real PERIOD_NS  = 10.0;
  localparam real ASSERT_NS  = 1.0;
  localparam real RELEASE_NS = ASSERT_NS + PERIOD_NS;
  localparam real END_NS     = RELEASE_NS + 4 * PERIOD_NS;
  localparam real STEP_NS    = 0.25;

  // ---------------------------------------------------------------------------
  // One sequencer a case
  // ---------------------------------------------------------------------------

  // Case c holds PD at bit 1 of c and starts CLK at the level of bit 0, so
  // RST_N falls and rises with CLK high in cases 1 and 3 and low in cases 0
  // and 2. The release comes 1 ns after a rising edge or 4 ns before one.
  for (genvar c = 0; c < 4; c++) begin : cases
    localparam bit PD    = (c / 2) % 2;
    localparam bit LEVEL = c % 2;

    logic clk = LEVEL;
    logic pd  = PD;
    logic rst_n = 1'b1;
    wire  sleep, clamp, ready;

    sequencer dut (.clk(clk), .pd(pd), .rst_n(rst_n), .sleep(sleep), .clamp(clamp), .ready(ready));

    initial begin
      #(PERIOD_NS / 2);
      forever #(PERIOD_NS / 2) clk = ~clk;
    end

    initial begin
      #(ASSERT_NS)  rst_n = 1'b0;
      #(PERIOD_NS)  rst_n = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    // first_edge: the first rising edge after the release, edge m+1
    realtime first_edge = 0;
    bit      reset_state_seen = 0;
    bit      unknown_sleep = 0, unknown_clamp = 0, unknown_ready = 0, early_ready = 0;

    always @(posedge clk) if ($realtime > RELEASE_NS && first_edge == 0) first_edge = $realtime;

    initial begin
      // Samples fall between the edges, which come on whole multiples of 5 ns.
      #(RELEASE_NS - STEP_NS);
      reset_state_seen = sleep === 1'b0 && clamp === 1'b1 && ready === 1'b0;
      #(STEP_NS + STEP_NS / 2);
      while ($realtime <= END_NS) begin
        if (sleep !== 1'b0 && sleep !== 1'b1) unknown_sleep = 1;
        if (clamp !== 1'b0 && clamp !== 1'b1) unknown_clamp = 1;
        if (ready !== 1'b0 && ready !== 1'b1) unknown_ready = 1;
        if ((first_edge == 0 || $realtime < first_edge + PERIOD_NS / 2) && ready !== 1'b0) early_ready = 1;
        #(STEP_NS);
      end
      $display("case pd=%0d clk=%0d reset_state=%0d unknown_sleep=%0d unknown_clamp=%0d unknown_ready=%0d early_ready=%0d",
               PD, LEVEL, reset_state_seen, unknown_sleep, unknown_clamp, unknown_ready, early_ready);
    end
  end

  initial begin
    #(END_NS + 1.0);
    $display("reset_tb done");
    $finish;
  end

endmodule
