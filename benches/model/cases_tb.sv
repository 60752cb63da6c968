// =============================================================================
// cases_tb.sv  Directed cases of the model's unknown-value rules
// =============================================================================

`timescale 1ns / 1ps

module cases_tb;

  `include "pin_timing.svh"

  localparam real PERIOD_NS = 10.0;
  localparam real INPUT_NS  = 4.5;    // inputs change this long before an edge
  localparam real MARGIN_NS = 0.05;   // just outside a window
  localparam int  LAST_EDGE = 80;

  logic        CLK   = 1'b0;
  logic        CE    = 1'b0;
  logic        WE    = 1'b0;
  logic [3:0]  A     = 4'h0;
  logic [15:0] D     = 16'h0000;
  logic        PD    = 1'b0;
  logic        RST_N = 1'b1;
  real         vdd   = 1.2;
  real         vdda  = 1.2;
  wire  [15:0] Q;
  wire         READY;

  sram16x16 #(.SEED(3)) dut (
    .CLK(CLK), .CE(CE), .WE(WE), .A(A), .D(D), .Q(Q), .PD(PD), .RST_N(RST_N), .READY(READY),
    .VDD(vdd), .VDDA(vdda)
  );

  // ---------------------------------------------------------------------------
  // Time and clock
  // ---------------------------------------------------------------------------

  string case_name;
  real   high_ns [0:LAST_EDGE-1];   // high phase of each edge, 0 for half a period

  function automatic real edge_ns(input int index);
    return 5.0 + PERIOD_NS * index;
  endfunction

  task automatic wait_until(input real moment);
    if (moment < $realtime - 1.0e-6) $fatal(1, "cases_tb: %s goes back to %.3f ns", case_name, moment);
    #(moment - $realtime);
  endtask

  initial begin : clock
    for (int index = 0; index < LAST_EDGE; index++) begin
      wait_until(edge_ns(index));
      CLK = 1'b1;
      #(high_ns[index] > 0.0 ? high_ns[index] : PERIOD_NS / 2.0);
      CLK = 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int          failures = 0;
  logic [15:0] expected [0:15];

  function automatic logic [15:0] word(input int row);
    return 16'hA5A5 ^ (16'h1111 * row[3:0]);
  endfunction

  task automatic fail(input string text);
    failures++;
    $display("case %s fail at %.3f ns: %s", case_name, $realtime, text);
  endtask

  // Icarus 13 gives $isunknown as 1 for known values, so x is found by reduction
  function automatic bit unknown(input logic [2:0] value);
    return ^value === 1'bx;
  endfunction

  function automatic bit all_unknown(input logic [15:0] value, input logic [15:0] mask);
    for (int i = 0; i < 16; i++)
      if (mask[i] && (value[i] === 1'b0 || value[i] === 1'b1)) return 1'b0;
    return 1'b1;
  endfunction

  // every bit either its old value or x, never a known wrong value
  function automatic bit no_wrong_bit(input logic [15:0] value, input logic [15:0] old);
    for (int i = 0; i < 16; i++)
      if ((value[i] === 1'b0 || value[i] === 1'b1) && value[i] !== old[i]) return 1'b0;
    return 1'b1;
  endfunction

  task automatic rows_kept(input logic [15:0] skip = 16'h0000);
    for (int row = 0; row < 16; row++)
      if (!skip[row] && dut.words[row] !== expected[row])
        fail($sformatf("row %0d holds %h, %h expected", row, dut.words[row], expected[row]));
  endtask

  // A row that a spoiled access may have reached: x where the new word
  // differs from the old one, the old value or x elsewhere.
  task automatic row_spoiled(input int row, input logic [15:0] new_word);
    logic [15:0] now;
    now = dut.words[row];
    if (!all_unknown(now, expected[row] ^ new_word) || !no_wrong_bit(now, expected[row]))
      fail($sformatf("row %0d holds %h after a spoiled write of %h over %h", row, now, new_word, expected[row]));
    expected[row] = now;
  endtask

  task automatic q_is(input logic [15:0] value);
    if (Q !== value) fail($sformatf("Q is %h, %h expected", Q, value));
  endtask

  task automatic q_spoiled(input logic [15:0] old, input logic [15:0] new_word);
    if (!all_unknown(Q, old ^ new_word) || !no_wrong_bit(Q, old))
      fail($sformatf("Q is %h after a spoiled read of %h over %h", Q, new_word, old));
  endtask

  task automatic state_is(input logic sleep, input logic clamp, input logic ready);
    if ({dut.sleep, dut.clamp, READY} !== {sleep, clamp, ready})
      fail($sformatf("SLEEP, CLAMP, READY are %b%b%b, %b%b%b expected",
                     dut.sleep, dut.clamp, READY, sleep, clamp, ready));
  endtask

  task automatic state_unknown;
    if (!unknown({dut.sleep, dut.clamp, dut.power_sequencer.grant}))
      fail($sformatf("state %b%b%b is known", dut.sleep, dut.clamp, dut.power_sequencer.grant));
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  task automatic access(input int index, input logic enable, input logic write, input int row,
                        input logic [15:0] data = 16'h0000);
    wait_until(edge_ns(index) - INPUT_NS);
    CE = enable;
    WE = write;
    A  = row[3:0];
    D  = data;
  endtask

  task automatic idle(input int index);
    access(index, 1'b0, 1'b0, 0);
  endtask

  // reset, released clear of every window, and every row written
  task automatic prologue;
    #1 RST_N = 1'b0;
    wait_until(edge_ns(2) + 2.0);
    RST_N = 1'b1;
    for (int row = 0; row < 16; row++) begin
      access(4 + row, 1'b1, 1'b1, row, word(row));
      expected[row] = word(row);
    end
    idle(20);
  endtask

  // PD high from edge index on, ASLEEP after edge index + 2
  task automatic sleep_from(input int index);
    wait_until(edge_ns(index) - INPUT_NS);
    PD = 1'b1;
    wait_until(edge_ns(index + 2) + 2.0);
    state_is(1'b1, 1'b1, 1'b0);
  endtask

  // RST_N low from the low phase before edge index, released at edge index
  // plus offset (negative before it)
  task automatic reset_release(input int index, input real offset);
    wait_until(edge_ns(index - 2) + 1.0);
    RST_N = 1'b0;
    wait_until(edge_ns(index) + offset);
    RST_N = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  task automatic run_case;
    logic [15:0] data;
    int          woke [0:1];

    // A, D, CE and WE windows while awake
    if (case_name == "setup_address") begin
      data = ~word(5);
      access(21, 1'b1, 1'b1, 5, data);
      wait_until(edge_ns(21) - SETUP_INPUT_NS / 2.0);
      A = 4'd6;
      idle(22);
      wait_until(edge_ns(22));
      row_spoiled(5, data);
      row_spoiled(6, data);
      for (int row = 0; row < 16; row++)
        if (!no_wrong_bit(dut.words[row], expected[row])) fail($sformatf("row %0d holds a wrong bit", row));
    end

    else if (case_name == "hold_data") begin
      data = ~word(7);
      access(21, 1'b1, 1'b1, 7, data);
      wait_until(edge_ns(21) + HOLD_INPUT_NS / 2.0);
      D = data ^ 16'h00ff;
      idle(22);
      wait_until(edge_ns(22));
      if (!all_unknown(dut.words[7], 16'h00ff))
        fail($sformatf("row 7 holds %h after D changed in its hold window", dut.words[7]));
      expected[7] = dut.words[7];
      rows_kept(16'h0080);
    end

    else if (case_name == "setup_enable_read") begin
      access(21, 1'b1, 1'b0, 2);
      access(22, 1'b0, 1'b0, 9);
      wait_until(edge_ns(22) - SETUP_INPUT_NS / 2.0);
      CE = 1'b1;
      idle(23);
      wait_until(edge_ns(23) - 1.0);
      q_spoiled(word(2), word(9));
      rows_kept();
    end

    else if (case_name == "hold_write_enable") begin
      data = ~word(3);
      access(21, 1'b1, 1'b0, 3, data);
      wait_until(edge_ns(21) + HOLD_INPUT_NS / 2.0);
      WE = 1'b1;
      idle(22);
      wait_until(edge_ns(22));
      row_spoiled(3, data);
      rows_kept(16'h0008);
    end

    else if (case_name == "outside_windows") begin
      data = ~word(4);
      access(21, 1'b1, 1'b1, 5, data);
      wait_until(edge_ns(21) - SETUP_INPUT_NS - MARGIN_NS);
      A = 4'd4;
      wait_until(edge_ns(21) + HOLD_INPUT_NS + MARGIN_NS);
      {CE, WE, A, D} = {1'b0, 1'b0, 4'd0, 16'h0000};
      access(23, 1'b1, 1'b0, 4);
      idle(24);
      wait_until(edge_ns(24) - 1.0);
      expected[4] = data;
      rows_kept();
      q_is(data);
    end

    // PD windows while awake
    else if (case_name == "pd_setup") begin
      wait_until(edge_ns(21) - SETUP_PD_NS / 2.0);
      PD = 1'b1;
      wait_until(edge_ns(22) - 0.2);
      if (!unknown(READY)) fail($sformatf("READY is %b after PD changed in its setup window", READY));
    end

    else if (case_name == "pd_hold") begin
      wait_until(edge_ns(21) + HOLD_PD_NS / 2.0);
      PD = 1'b1;
      wait_until(edge_ns(22) - 0.2);
      if (!unknown(READY)) fail($sformatf("READY is %b after PD changed in its hold window", READY));
    end

    else if (case_name == "pd_outside") begin
      wait_until(edge_ns(21) - SETUP_PD_NS - MARGIN_NS);
      PD = 1'b1;
      wait_until(edge_ns(22) + HOLD_PD_NS + MARGIN_NS);
      PD = 1'b0;
      wait_until(edge_ns(22) - 0.2 + PERIOD_NS);
      state_is(1'b0, 1'b1, 1'b0);
      wait_until(edge_ns(24) - 0.2);
      state_is(1'b0, 1'b0, 1'b1);
    end

    // PD falling inside the clock gate's window while asleep, six times
    else if (case_name == "gate_window") begin
      woke = '{0, 0};
      for (int round = 0; round < 6; round++) begin
        int first;
        first = 21 + 8 * round;
        sleep_from(first);
        wait_until(edge_ns(first + 4) - GATE_WINDOW_NS / 2.0);
        PD = 1'b0;
        wait_until(edge_ns(first + 4) + 2.0);
        if (dut.sleep === 1'b0) woke[0]++;
        else begin
          wait_until(edge_ns(first + 5) + 2.0);
          if (dut.sleep === 1'b0) woke[1]++;
          else fail($sformatf("SLEEP is %b two edges after PD fell in the gate window", dut.sleep));
        end
        wait_until(edge_ns(first + 7) - 0.2);
        state_is(1'b0, 1'b0, 1'b1);
      end
      rows_kept();
      $display("case %s: woke on the first edge %0d times, on the second %0d times", case_name, woke[0], woke[1]);
    end

    // RST_N windows and pulses
    else if (case_name == "recovery") begin
      reset_release(23, -RECOVERY_RST_NS / 2.0);
      wait_until(edge_ns(23) + 1.0);
      state_unknown();
    end

    else if (case_name == "removal") begin
      reset_release(23, REMOVAL_RST_NS / 2.0);
      wait_until(edge_ns(23) + 1.0);
      state_unknown();
    end

    // released just after the removal window: that edge must not act
    else if (case_name == "removal_outside") begin
      reset_release(23, REMOVAL_RST_NS + 0.02);
      wait_until(edge_ns(24) - 0.2);
      state_is(1'b0, 1'b1, 1'b0);
      wait_until(edge_ns(25) - 0.2);
      state_is(1'b0, 1'b0, 1'b1);
    end

    else if (case_name == "recovery_outside") begin
      reset_release(23, -RECOVERY_RST_NS - MARGIN_NS);
      wait_until(edge_ns(24) - 0.2);
      state_is(1'b0, 1'b0, 1'b1);
    end

    else if (case_name == "reset_pulse_short") begin
      wait_until(edge_ns(21) + 1.0);
      RST_N = 1'b0;
      #(PULSE_RST_NS / 2.0) RST_N = 1'b1;
      wait_until(edge_ns(23) - 0.2);
      state_unknown();
    end

    // the state stays x until a clean reset, which clears it
    else if (case_name == "reset_unknown") begin
      wait_until(edge_ns(21) + 1.0);
      RST_N = 1'bx;
      wait_until(edge_ns(23) - 0.2);
      state_unknown();
      reset_release(26, 2.0);
      access(28, 1'b1, 1'b0, 1);
      wait_until(edge_ns(28) - 0.2);
      state_is(1'b0, 1'b0, 1'b1);
      idle(29);
      wait_until(edge_ns(29) - 0.2);
      q_is(word(1));
      rows_kept();
    end

    // RST_N inside a read: CLAMP holds Q low, the result is dropped
    else if (case_name == "reset_in_read") begin
      access(21, 1'b1, 1'b0, 1);
      access(22, 1'b1, 1'b0, 6);
      wait_until(edge_ns(22) + 0.3);
      RST_N = 1'b0;
      idle(23);
      wait_until(edge_ns(23) - 0.2);
      q_is(16'h0000);
      state_is(1'b0, 1'b1, 1'b0);
      rows_kept();
    end

    // short CLK phases
    else if (case_name == "short_high_write") begin
      data = ~word(8);
      high_ns[21] = (HOLD_INPUT_NS + CLK_HIGH_MIN_NS) / 2.0;
      access(21, 1'b1, 1'b1, 8, data);
      idle(22);
      wait_until(edge_ns(22));
      row_spoiled(8, data);
      rows_kept(16'h0100);
    end

    else if (case_name == "short_high_read") begin
      high_ns[22] = HOLD_INPUT_NS / 2.0;
      access(21, 1'b1, 1'b0, 1);
      access(22, 1'b1, 1'b0, 8);
      idle(23);
      wait_until(edge_ns(23) - 0.2);
      q_spoiled(word(1), word(8));
    end

    // a back-to-back pair of short high phases
    else if (case_name == "short_high_twice") begin
      high_ns[21] = (HOLD_INPUT_NS + CLK_HIGH_MIN_NS) / 2.0;
      high_ns[22] = (HOLD_INPUT_NS + CLK_HIGH_MIN_NS) / 2.0;
      access(21, 1'b1, 1'b1, 8, ~word(8));
      access(22, 1'b1, 1'b1, 9, ~word(9));
      idle(23);
      wait_until(edge_ns(23));
      row_spoiled(8, ~word(8));
      row_spoiled(9, ~word(9));
    end

    else if (case_name == "short_low_read") begin
      high_ns[21] = PERIOD_NS - CLK_LOW_MIN_NS / 2.0;
      access(21, 1'b1, 1'b0, 1);
      access(22, 1'b1, 1'b0, 10);
      idle(23);
      wait_until(edge_ns(23) - 0.2);
      q_spoiled(word(1), word(10));
    end

    // accesses refused by READY and CLAMP, with window changes
    else if (case_name == "asleep_hold") begin
      sleep_from(21);
      access(24, 1'b0, 1'b1, 2, ~word(2));
      wait_until(edge_ns(24) + 0.1);
      CE = 1'b1;
      A  = 4'd3;
      wait_until(edge_ns(25) + 1.0);
      rows_kept();
      q_is(16'h0000);
    end

    else if (case_name == "asleep_setup") begin
      sleep_from(21);
      access(24, 1'b0, 1'b0, 2, ~word(2));
      wait_until(edge_ns(24) - SETUP_INPUT_NS / 2.0);
      {CE, WE, A} = {1'b1, 1'b1, 4'd3};
      wait_until(edge_ns(24) + HOLD_INPUT_NS / 2.0);
      D = word(2);
      wait_until(edge_ns(25) + 1.0);
      rows_kept();
      q_is(16'h0000);
    end

    else if (case_name == "drain_hold") begin
      wait_until(edge_ns(21) - INPUT_NS);
      PD = 1'b1;
      access(22, 1'b0, 1'b1, 2, ~word(2));
      wait_until(edge_ns(22) + 0.1);
      CE = 1'b1;
      wait_until(edge_ns(23) + 1.0);
      rows_kept();
    end

    else if (case_name == "wake_hold") begin
      sleep_from(21);
      wait_until(edge_ns(25) - INPUT_NS);
      PD = 1'b0;
      access(26, 1'b0, 1'b1, 2, ~word(2));
      wait_until(edge_ns(26) - 0.2);
      state_is(1'b0, 1'b1, 1'b0);
      wait_until(edge_ns(26) + 0.1);
      CE = 1'b1;
      A  = 4'd4;
      idle(27);
      wait_until(edge_ns(27) - 0.2);
      rows_kept();
      state_is(1'b0, 1'b0, 1'b1);
    end

    // supplies
    else if (case_name == "vdd_low") begin
      wait_until(edge_ns(21) + 1.0);
      vdd = 1.0;
      #1;
      if (!all_unknown(Q, 16'hffff) || !unknown(READY))
        fail($sformatf("Q %h and READY %b with VDD at 1.0 V", Q, READY));
    end

    else if (case_name == "vdda_low") begin
      wait_until(edge_ns(21) + 1.0);
      vdda = 0.7;
      #1 vdda = 1.2;
      for (int row = 0; row < 16; row++)
        if (!all_unknown(dut.words[row], 16'hffff)) fail($sformatf("row %0d holds %h after VDDA fell to 0.7 V", row, dut.words[row]));
    end

    // run with a corner file whose split lies below the sense offset
    else if (case_name == "split_low") begin
      access(21, 1'b1, 1'b0, 3);
      idle(22);
      wait_until(edge_ns(22) - 0.2);
      if (!all_unknown(Q, 16'hffff)) fail($sformatf("Q is %h with the split below the offset", Q));
    end

    // run with a corner file whose header takes 40 ns
    else if (case_name == "vddp_slow") begin
      sleep_from(21);
      wait_until(edge_ns(25) - INPUT_NS);
      PD = 1'b0;
      data = ~word(2);
      access(27, 1'b1, 1'b1, 2, data);
      idle(28);
      wait_until(edge_ns(28));
      row_spoiled(2, data);
      rows_kept(16'h0004);
    end

    else $fatal(1, "cases_tb: no case %s", case_name);
  endtask

  initial begin : main
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "cases_tb needs +case=");
    prologue();
    wait_until(edge_ns(20) + 2.0);
    state_is(1'b0, 1'b0, 1'b1);
    rows_kept();
    if (failures != 0) $fatal(1, "cases_tb: the prologue failed");
    run_case();
    $display("case %s done: %0d failures", case_name, failures);
    $finish;
  end

endmodule
