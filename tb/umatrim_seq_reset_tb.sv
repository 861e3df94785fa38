// Reset test of the write sequencer with every other input unknown.
`timescale 1ns/1ps

module umatrim_seq_reset_tb;

  localparam real CLOCK_NS = 250.0;
  localparam int  OUTPUTS  = 8;

  logic clk        = 1'bx;
  logic rst_n      = 1'bx;
  logic write      = 1'bx;
  logic refresh_en = 1'bx;
  logic comp       = 1'bx;
  logic up, down, coarse, reset, busy, done, error, cmp_on;

  umatrim_seq dut (
    .clk, .rst_n, .write, .refresh_en, .comp,
    .up, .down, .coarse, .reset, .busy, .done, .error, .cmp_on
  );

  // CLOCK
  bit clock_on = 1'b0;

  initial begin
    wait (clock_on);
    clk = 1'b0;
    forever #(CLOCK_NS / 2.0) clk = ~clk;
  end

  // SAMPLING
  // A reduction XOR is unknown when any bit is X or Z.
  bit unknown [0:OUTPUTS-1];
  int samples = 0;

  task automatic sample(input string moment);
    logic  values [0:OUTPUTS-1];
    string names  [0:OUTPUTS-1];
    values = '{up, down, coarse, reset, busy, done, error, cmp_on};
    names  = '{"up", "down", "coarse", "reset", "busy", "done", "error", "cmp_on"};
    samples++;
    for (int i = 0; i < OUTPUTS; i++) begin
      if ((^values[i]) === 1'bx) begin
        unknown[i] = 1'b1;
        $display("UNKNOWN %s is %b %s", names[i], values[i], moment);
      end
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  initial begin
    int count;

    // Inputs and rst_n start unknown, as at power-up.
    #20 rst_n = 1'b0;
    #1 sample("1 ns into reset, clock unknown");
    #100 sample("100 ns into reset, clock unknown");
    #500 sample("600 ns into reset, clock unknown");

    // RESET WITH THE CLOCK RUNNING
    clock_on = 1'b1;
    cycles(1);
    sample("one cycle into reset with the clock running");
    cycles(3);
    sample("four cycles into reset with the clock running");
    #60 sample("mid-cycle in reset");

    // RELEASE, OTHER INPUTS UNKNOWN
    // write stays X without an edge, so no request is expected.
    @(posedge clk);
    #70 rst_n = 1'b1;
    #1 sample("1 ns after release");
    cycles(1);
    sample("one cycle after release");
    cycles(2);
    sample("three cycles after release");
    cycles(10);
    sample("13 cycles after release");
    cycles(100);
    sample("113 cycles after release");

    // KNOWN INPUTS
    write      = 1'b0;
    refresh_en = 1'b0;
    comp       = 1'b0;
    cycles(5);
    sample("five cycles after the inputs became known");

    count = 0;
    for (int i = 0; i < OUTPUTS; i++) count += unknown[i];
    $display("samples taken: %0d", samples);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
