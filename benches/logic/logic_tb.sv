// =============================================================================
// logic_tb.sv  Model and sequencer driven from a stimulus file
// =============================================================================

`timescale 1ns / 1ps

module logic_tb;

  logic        CLK   = 1'b0;
  logic        CE    = 1'b0;
  logic        WE    = 1'b0;
  logic [3:0]  A     = 4'h0;
  logic [15:0] D     = 16'h0000;
  logic        PD    = 1'b0;
  logic        RST_N = 1'b1;
  wire  [15:0] Q;
  wire         READY;

  sram16x16 #(.SEED(7)) dut (
    .CLK(CLK), .CE(CE), .WE(WE), .A(A), .D(D), .Q(Q), .PD(PD), .RST_N(RST_N), .READY(READY),
    .VDD(1.2), .VDDA(1.2)
  );

  integer trace;

  // ---------------------------------------------------------------------------
  // Changes of the sequencer's outputs
  // ---------------------------------------------------------------------------

  // SLEEP and CLAMP are read inside the model, READY at its pin.
  always @(dut.sleep) if (trace) $fdisplay(trace, "X %0d s %b", $rtoi($realtime * 1000.0 + 0.5), dut.sleep);
  always @(dut.clamp) if (trace) $fdisplay(trace, "X %0d c %b", $rtoi($realtime * 1000.0 + 0.5), dut.clamp);
  always @(READY)     if (trace) $fdisplay(trace, "X %0d r %b", $rtoi($realtime * 1000.0 + 0.5), READY);

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // Each line is "TIME_PS SIGNAL VALUE" with VALUE in hex. Signal S takes a
  // sample of the outputs and the words, tagged with VALUE.
  initial begin : drive
    string  stimulus_path, trace_path;
    integer stimulus, fields, time_ps, value;
    byte    signal;

    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("trace=%s", trace_path))
      $fatal(1, "logic_tb needs +stimulus= and +trace=");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "cannot open %s", stimulus_path);
    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "cannot open %s", trace_path);

    while (!$feof(stimulus)) begin
      fields = $fscanf(stimulus, "%d %c %h\n", time_ps, signal, value);
      if (fields != 3) $fatal(1, "stimulus line with %0d fields after %0d ps", fields, time_ps);
      if (time_ps < $rtoi($realtime * 1000.0 + 0.5)) $fatal(1, "stimulus goes back in time at %0d ps", time_ps);
      #(time_ps / 1000.0 - $realtime);
      case (signal)
        "C": CLK   = value[0];
        "E": CE    = value[0];
        "W": WE    = value[0];
        "A": A     = value[3:0];
        "D": D     = value[15:0];
        "P": PD    = value[0];
        "R": RST_N = value[0];
        "S": begin
          $fwrite(trace, "S %0d %0d %b %b %b %h", time_ps, value, dut.sleep, dut.clamp, READY, Q);
          for (int row = 0; row < 16; row++) $fwrite(trace, " %h", dut.words[row]);
          $fwrite(trace, "\n");
        end
        default: $fatal(1, "unknown stimulus signal %c at %0d ps", signal, time_ps);
      endcase
    end

    $fdisplay(trace, "END %0d", $rtoi($realtime * 1000.0 + 0.5));
    $fclose(trace);
    $finish;
  end

endmodule
