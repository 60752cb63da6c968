// =============================================================================
// model_tb.sv  Read of row 15 after the opposite word, on the model
// =============================================================================

`timescale 1ns / 1ps

module model_tb;

  localparam logic [15:0] WORD = 16'h5555;

  logic        clk = 1'b0;
  logic        ce  = 1'b0;
  logic        we  = 1'b0;
  logic [3:0]  a   = 4'd0;
  logic [15:0] d   = 16'd0;
  logic        pd  = 1'b0;
  logic        rst_n;
  wire  [15:0] q;
  wire         ready;
  real         vdd;
  real         vdda;

  sram16x16 dut (
    .CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .Q(q),
    .PD(pd), .RST_N(rst_n), .READY(ready), .VDD(vdd), .VDDA(vdda)
  );

  // 100 MHz, rising edges at 5 ns and every 10 ns after
  initial begin
    #5;
    forever begin
      clk = 1'b1;
      #5 clk = 1'b0;
      #5;
    end
  end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  task automatic cycle(input logic enable, input logic write, input logic [3:0] address, input logic [15:0] data);
    @(posedge clk);
    #1;
    ce = enable;
    we = write;
    a  = address;
    d  = data;
  endtask

  real   edge_ns;
  real   change_ns [0:15];
  int    failures = 0;

  logic [15:0] q_before = 16'd0;

  always @(q) begin
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (q[bit_index] !== q_before[bit_index]) change_ns[bit_index] = $realtime;
    q_before = q;
  end

  initial begin
    real worst_ns;

    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_tb: +vdd= missing");
    vdda = vdd;
    rst_n = 1'bx;
    #0.5 rst_n = 1'b0;
    #12.6 rst_n = 1'b1;

    // the two words, then the opposite word read before the measured read
    cycle(1'b1, 1'b1, 4'd0,  ~WORD);
    cycle(1'b1, 1'b1, 4'd15, WORD);
    cycle(1'b1, 1'b0, 4'd0,  16'd0);
    cycle(1'b1, 1'b0, 4'd15, 16'd0);
    @(posedge clk);
    edge_ns = $realtime;
    if (q !== ~WORD) begin
      $display("model_tb: row 0 read %h, %h expected", q, ~WORD);
      failures++;
    end
    #1 ce = 1'b0;
    #8;
    if (q !== WORD) begin
      $display("model_tb: row 15 read %h, %h expected", q, WORD);
      failures++;
    end

    worst_ns = 0.0;
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      if (change_ns[bit_index] <= edge_ns) begin
        $display("model_tb: Q%0d did not change after the edge", bit_index);
        failures++;
      end
      else if (change_ns[bit_index] - edge_ns > worst_ns) worst_ns = change_ns[bit_index] - edge_ns;
    end

    $display("model_access_ns = %.4f", worst_ns);
    $display("model_t_rbl_ns = %.4f", dut.T_RBL_NS);
    $display("model_t_q_ns = %.4f", dut.T_Q_NS);
    $display("model_split_mv = %.1f", dut.V_SPLIT_V * 1000.0);
    $display("model_swing_at_trip_mv = %.1f", dut.V_SWING_TRIP_V * 1000.0);
    $display("model_failures = %0d", failures);
    $finish;
  end

endmodule
