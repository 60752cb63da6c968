// =============================================================================
// sram16x16.sv  Real-number model of the 16x16 SRAM macro
// =============================================================================

`timescale 1ns / 1ps

`ifndef SRAM16X16_PARAMS
 `define SRAM16X16_PARAMS "params/typ.svh"
`endif

module sram16x16 #(
  parameter int SEED = 1
) (
  input  logic        CLK,
  input  logic        CE,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  input  logic        PD,
  input  logic        RST_N,
  output logic        READY,
  input  real         VDD,
  input  real         VDDA
);

  `include "pin_timing.svh"
  `include `SRAM16X16_PARAMS

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  // Sense amplifier offset at 3 sigma (16 mV sigma), retention level of the
  // array in power-down, and the specified supply range.
  localparam real SENSE_OFFSET_V = 0.048;
  localparam real RETAIN_V       = 0.80;
  localparam real VDD_MIN_V      = 1.079;
  localparam real VDD_MAX_V      = 1.321;

  // Negative setup or hold figures are taken as zero.
  localparam real SETUP_NS    = SETUP_INPUT_NS > 0.0 ? SETUP_INPUT_NS : 0.0;
  localparam real HOLD_NS     = HOLD_INPUT_NS  > 0.0 ? HOLD_INPUT_NS  : 0.0;
  localparam real PD_SETUP_NS = SETUP_PD_NS    > 0.0 ? SETUP_PD_NS    : 0.0;
  localparam real PD_HOLD_NS  = HOLD_PD_NS     > 0.0 ? HOLD_PD_NS     : 0.0;

  // ---------------------------------------------------------------------------
  // Read path
  // ---------------------------------------------------------------------------

  // replica bitline from the replica word line's 50 % point to the trip
  localparam real T_RBL_NS = T_RWL_NS / 2.0 + C_RBL_FF * (V_PRE_V - V_TRIP_V) / I_REP_UA;

  // main bitline swing at the trip and split at SAE
  localparam real V_SWING_TRIP_V = I_CELL_UA * T_RBL_NS / C_BL_FF;
  localparam real V_SPLIT_V      = I_CELL_UA * (T_RBL_NS + T_SAE_NS) / C_BL_FF;

  // sense amplifier and output latch, the split taken at most at V_PRE
  localparam real V_SENSED_V = V_SPLIT_V < V_PRE_V ? V_SPLIT_V : V_PRE_V;
  localparam real T_Q_NS     = T_Q0_NS + TAU_SA_NS * $ln(V_PRE_V / V_SENSED_V);

  // clock to Q
  localparam real T_ACC_NS = T_WL_NS + T_RBL_NS + T_SAE_NS + T_Q_NS;

  localparam bit  READ_SENSED = V_SPLIT_V >= SENSE_OFFSET_V;

  // A read is resolved at the end of the hold window, so Q cannot change
  // before it even where the access is shorter.
  localparam real Q_DELAY_NS = T_ACC_NS > HOLD_NS ? T_ACC_NS - HOLD_NS : 0.0;

  // ---------------------------------------------------------------------------
  // Header ramp
  // ---------------------------------------------------------------------------

  // VDDP rises as one exponential that reaches 95 % of VDD at T_VDDP_NS.
  localparam real TAU_VDDP_NS = T_VDDP_NS / $ln(20.0);

  real header_on_ns = 1.0e9;

  function automatic real vddp_at(input real time_ns);
    if (time_ns < header_on_ns) return 0.0;
    return VDD * (1.0 - $exp(-(time_ns - header_on_ns) / TAU_VDDP_NS));
  endfunction

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  logic [15:0] words [0:15];
  logic [15:0] q_latch;

  logic sleep;
  logic clamp;
  logic ready;
  logic gated_clock;
  logic sequencer_clock;
  wire  sequencer_pd;
  wire  sequencer_rst_n;

  wire vdd_ok  = VDD >= VDD_MIN_V && VDD <= VDD_MAX_V;
  wire vdda_ok = VDDA >= RETAIN_V;

  assign READY = vdd_ok ? ready : 1'bx;
  assign Q     = vdd_ok ? q_latch : 16'bx;

  function automatic logic [15:0] merge(input logic [15:0] a, input logic [15:0] b);
    for (int i = 0; i < 16; i++) merge[i] = a[i] === b[i] ? a[i] : 1'bx;
  endfunction

  // 1 where the row is addressed, 0 where it is not, x where A is unknown
  function automatic logic row_match(input logic [3:0] address, input int row);
    logic [3:0] wanted;
    wanted    = row[3:0];
    row_match = 1'b1;
    for (int i = 0; i < 4; i++)
      if (address[i] !== 1'b0 && address[i] !== 1'b1) row_match = 1'bx;
      else if (address[i] !== wanted[i]) return 1'b0;
  endfunction

  initial begin
    for (int row = 0; row < 16; row++) words[row] = 16'bx;
    q_latch = 16'b0;
  end

  // Every word is lost where the array supply falls below the retention level.
  always @(negedge vdda_ok)
    for (int row = 0; row < 16; row++) words[row] = 16'bx;

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  sequencer power_sequencer (
    .clk   (sequencer_clock),
    .pd    (sequencer_pd),
    .rst_n (sequencer_rst_n),
    .sleep (sleep),
    .clamp (clamp),
    .ready (ready)
  );

  always @(sleep)
    if (sleep === 1'b0) header_on_ns = $realtime;
    else header_on_ns = 1.0e9;

  // ---------------------------------------------------------------------------
  // Clock gate
  // ---------------------------------------------------------------------------

  // The enable is a latch open while CLK is low. Asleep, a PD fall within
  // GATE_WINDOW_NS of a rising edge opens the gate on that edge or on the
  // next one, chosen by a seeded draw as the transistors may do either.
  logic enable = 1'b1;
  real  pd_fall_ns = -1.0e9;
  int   gate_seed = SEED;

  always @(negedge PD) pd_fall_ns = $realtime;

  always @(CLK or PD or sleep)
    if (CLK === 1'b0) enable = !(sleep && PD);
    else if (CLK !== 1'b1) enable = enable === !(sleep && PD) ? enable : 1'bx;

  always @(CLK) begin
    if (CLK === 1'b1) begin
      if (sleep === 1'b1 && PD === 1'b0 && enable === 1'b1 && $realtime - pd_fall_ns < GATE_WINDOW_NS
          && $random(gate_seed) % 2 == 0)
        gated_clock = 1'b0;
      else
        gated_clock = enable;
    end
    else if (CLK === 1'b0) gated_clock = 1'b0;
    else gated_clock = enable === 1'b0 ? 1'b0 : 1'bx;
  end

  // ---------------------------------------------------------------------------
  // PD and RST_N at the sequencer
  // ---------------------------------------------------------------------------

  // The sequencer samples PD at the end of its hold window, and sees x from a
  // change until that window has passed, so an awake change inside setup or
  // hold is taken as x. Asleep, PD goes straight to the gate.
  real pd_change_ns = -1.0e9;
  real pd_settled_ns;
  logic pd_blocked = 1'b0;

  assign sequencer_pd = pd_blocked ? 1'bx : PD;

  always @(gated_clock) sequencer_clock <= #(PD_HOLD_NS) gated_clock;

  always @(PD) begin
    pd_change_ns = $realtime;
    if (sleep === 1'b1 || PD_SETUP_NS + PD_HOLD_NS == 0.0) pd_blocked = 1'b0;
    else begin
      pd_blocked = 1'b1;
      pd_settled_ns <= #(PD_SETUP_NS + PD_HOLD_NS) $realtime;
    end
  end

  always @(pd_settled_ns)
    if ($realtime - pd_change_ns >= PD_SETUP_NS + PD_HOLD_NS - 1.0e-6) pd_blocked = 1'b0;

  always @(sleep) if (sleep === 1'b1) pd_blocked = 1'b0;

  // The sequencer sees a release of RST_N PD_HOLD_NS late, as it sees the
  // clock, so a release after the removal time never lets it step on that
  // edge. The assertion stays asynchronous.
  real clk_rise_ns = -1.0e9;
  real rst_fall_ns = -1.0e9;
  real rst_rise_ns = -1.0e9;
  bit  rst_released = 1'b1;

  assign sequencer_rst_n = RST_N === 1'b1 && !rst_released ? 1'b0 : RST_N;

  // RST_N at x, a release inside recovery or removal, or a pulse shorter than
  // its minimum leaves the state unknown until RST_N is asserted again. The
  // state bits are forced, because the RTL would take the else branch of its
  // reset on an x and the kit cells would keep their own state.
  bit state_unknown = 1'b0;

  task automatic unknown_state;
    state_unknown = 1'b1;
    force power_sequencer.sleep   = 1'bx;
    force power_sequencer.clamp_n = 1'bx;
    force power_sequencer.grant   = 1'bx;
  endtask

  always @(RST_N) begin
    if (RST_N === 1'b1) begin
      rst_rise_ns = $realtime;
      fork
        begin
          #(PD_HOLD_NS);
          if (RST_N === 1'b1 && $realtime - rst_rise_ns >= PD_HOLD_NS - 1.0e-6) rst_released = 1'b1;
        end
      join_none
      if ($realtime - clk_rise_ns < REMOVAL_RST_NS || $realtime - rst_fall_ns < PULSE_RST_NS) unknown_state();
    end
    else if (RST_N === 1'b0) begin
      rst_released = 1'b0;
      rst_fall_ns  = $realtime;
      if (state_unknown) begin
        state_unknown = 1'b0;
        release power_sequencer.sleep;
        release power_sequencer.clamp_n;
        release power_sequencer.grant;
      end
    end
    else begin
      rst_released = 1'b0;
      unknown_state();
    end
  end

  always @(posedge CLK) begin
    clk_rise_ns = $realtime;
    if (RST_N === 1'b1 && $realtime - rst_rise_ns < RECOVERY_RST_NS) #(PD_HOLD_NS + 0.001) unknown_state();
  end

  // ---------------------------------------------------------------------------
  // Input flip-flops
  // ---------------------------------------------------------------------------

  real ce_change_ns = -1.0e9;
  real we_change_ns = -1.0e9;
  real a_change_ns  = -1.0e9;
  real d_change_ns  = -1.0e9;
  real edge_ns      = -1.0e9;
  real clk_fall_ns  = -1.0e9;

  logic        ce_taken;
  logic        we_taken;
  logic [3:0]  a_taken;
  logic [15:0] d_taken;
  logic        pulse_short;
  bit          in_hold = 1'b0;

  // a change inside the hold window spoils what the edge took
  always @(CE) begin ce_change_ns = $realtime; if ($realtime - edge_ns < HOLD_NS) ce_taken = 1'bx;  end
  always @(WE) begin we_change_ns = $realtime; if ($realtime - edge_ns < HOLD_NS) we_taken = 1'bx;  end
  always @(A)  begin a_change_ns  = $realtime; if ($realtime - edge_ns < HOLD_NS) a_taken  = 4'bx;  end
  always @(D)  begin d_change_ns  = $realtime; if ($realtime - edge_ns < HOLD_NS) d_taken  = 16'bx; end

  function automatic bit inside_setup(input real change_ns);
    return $realtime - change_ns < SETUP_NS;
  endfunction

  // A high phase shorter than its minimum spoils the access that it carries,
  // here if the hold window has passed and at its end otherwise.
  always @(negedge CLK) begin
    clk_fall_ns = $realtime;
    if (CLK === 1'b0 && $realtime - edge_ns < CLK_HIGH_MIN_NS) begin
      pulse_short = 1'b1;
      if (!in_hold) spoil_access();
    end
  end

  // ---------------------------------------------------------------------------
  // Access
  // ---------------------------------------------------------------------------

  always @(posedge CLK) begin : access
    logic        periphery_ok;
    logic [15:0] read_word;
    logic        selected;
    logic        ready_taken;
    logic        clamp_taken;
    logic        clock_known;

    edge_ns     = $realtime;
    in_hold     = 1'b1;
    pulse_short = CLK !== 1'b1 || $realtime - clk_fall_ns < CLK_LOW_MIN_NS;
    ready_taken = ready;
    clamp_taken = clamp;
    clock_known = CLK === 1'b1;

    ce_taken = inside_setup(ce_change_ns) ? 1'bx : CE;
    we_taken = inside_setup(we_change_ns) ? 1'bx : WE;
    a_taken  = inside_setup(a_change_ns)  ? 4'bx : A;
    d_taken  = inside_setup(d_change_ns)  ? 16'bx : D;

    // CE is taken with READY, and CE and WE are held in reset while CLAMP is
    // high. Both act after the window rules, so a refused access never
    // reaches the array whatever its inputs do inside the windows.
    #(HOLD_NS);
    in_hold  = 1'b0;
    ce_taken = ce_taken & ready_taken;
    if (!clock_known && ce_taken !== 1'b0) ce_taken = 1'bx;
    ce_taken = ce_taken & !clamp_taken;

    if (ce_taken !== 1'b0) begin
      periphery_ok = sleep === 1'b0 && vddp_at(edge_ns) >= 0.95 * VDD && !pulse_short;

      // write
      if (we_taken !== 1'b0)
        for (int row = 0; row < 16; row++) begin
          selected = row_match(a_taken, row);
          if (selected === 1'b0) continue;
          if (!periphery_ok) words[row] = 16'bx;
          else if (selected === 1'b1 && ce_taken === 1'b1 && we_taken === 1'b1) words[row] = d_taken;
          else words[row] = merge(words[row], d_taken);
        end

      // read, which also loses the row where the bitlines were not restored
      if (we_taken !== 1'b1) begin
        read_word = 16'bz;
        for (int row = 0; row < 16; row++) begin
          selected = row_match(a_taken, row);
          if (selected === 1'b0) continue;
          read_word = read_word === 16'bz ? words[row] : merge(read_word, words[row]);
          if (!periphery_ok) words[row] = 16'bx;
        end
        if (!READ_SENSED || !periphery_ok) read_word = 16'bx;
        if (ce_taken !== 1'b1 || we_taken !== 1'b0) read_word = merge(read_word, q_latch);
        deliver(read_word);
      end
    end
  end

  // A short high phase found at the falling edge spoils the word and Q.
  task automatic spoil_access;
    if (ce_taken !== 1'b0) begin
      for (int row = 0; row < 16; row++)
        if (row_match(a_taken, row) !== 1'b0 && we_taken !== 1'b0) words[row] = 16'bx;
      if (we_taken !== 1'b1) q_latch <= #(edge_ns + T_ACC_NS - $realtime > 0.0 ? edge_ns + T_ACC_NS - $realtime : 0.0) 16'bx;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Q
  // ---------------------------------------------------------------------------

  // A read result reaches the latch only if CLAMP has not risen meanwhile,
  // since the latch is held in reset while CLAMP is high.
  task automatic deliver(input logic [15:0] word);
    fork
      begin
        #(Q_DELAY_NS);
        if (clamp === 1'b0) q_latch = word;
        else if (clamp !== 1'b1) q_latch = merge(word, 16'b0);
      end
    join_none
  endtask

  // The output latches are reset while CLAMP is high, and Q stays low after
  // the wake-up until the first read.
  always @(clamp)
    if (clamp === 1'b1) q_latch = 16'b0;
    else if (clamp !== 1'b0) q_latch = merge(q_latch, 16'b0);

endmodule
