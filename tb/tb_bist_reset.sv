// Reset test of the March C- self-test
`timescale 1ns/1ps

module tb_bist_reset;

  localparam real PERIOD_NS = 10.0;
  localparam int OUTPUT_BITS = 4 + 16 + 1 + 1 + 1 + 1 + 16;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [3:0]  cpu_a = 4'd0;
  logic [15:0] cpu_d = 16'h0000;
  logic        cpu_we = 1'b0;
  // the macro's Q is unknown until its first read
  logic [15:0] sram_q = 16'hxxxx;
  logic [3:0]  sram_a;
  logic [15:0] sram_d;
  logic        sram_we;
  logic        busy, done, pass;
  logic [15:0] fail_map;

  bist_marchcm bist (
    .clk, .rst_n, .start, .cpu_a, .cpu_d, .cpu_we,
    .sram_a, .sram_d, .sram_we, .sram_q,
    .busy, .done, .pass, .fail_map
  );

  always #(PERIOD_NS / 2) clk = !clk;

  // every output bit, and those ever unknown since reset
  logic [OUTPUT_BITS-1:0] outputs, unknown;
  assign outputs = {sram_a, sram_d, sram_we, busy, done, pass, fail_map};

  task automatic sample(input string when);
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown[i] = 1'b1;
    $display("%s: outputs %b", when, outputs);
  endtask

  initial begin
    unknown = '0;

    // sample after each of two reset edges, then over four idle cycles
    @(posedge clk);
    @(negedge clk) sample("after the first reset edge");
    @(negedge clk) begin
      sample("after the second reset edge");
      rst_n = 1'b1;
    end
    repeat (4) @(negedge clk) sample("idle after reset");

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
