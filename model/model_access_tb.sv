// sram16x16 model access testbench
//
// The macro_access pattern at 100 MHz: write 0x0000 to word 0 and 0xFFFF to word 15, then read 0, 15,
// 0 and 15. Every rising clock edge and every change of Q is printed with its time in ps, for
// model/model_check.py. Then the macro_idd pattern, whose mean energy a cycle is printed, and a last
// write and read below the model's vmin, which must give an unknown Q.
`timescale 1ps/1fs

module model_access_tb;

  localparam real PERIOD_PS = 10000.0;
  localparam real HOLD_PS = 500.0;
  // macro_idd: cycles 2 to 9 of 11 are the steady ones
  localparam int IDD_CYCLES = 11;
  localparam int IDD_FROM = 2;
  localparam int IDD_TO = 10;

  logic CLK = 1'b0;
  logic WE = 1'b1;
  logic [3:0] A = 4'd0;
  logic [15:0] D = 16'h0000;
  logic [15:0] Q;
  real VDD;
  int errors = 0;
  real idd_start_pj, idd_stop_pj;

  sram16x16_model dut (.CLK(CLK), .WE(WE), .A(A), .D(D), .Q(Q), .VDD(VDD));

  // record edges and output changes
  always @(posedge CLK) $display("edge %0.3f", $realtime);
  always @(Q) $display("q %0.3f %h", $realtime, Q);

  // clock: first rising edge at half a period
  initial begin
    #(PERIOD_PS / 2.0);
    forever begin
      CLK = 1'b1;
      #(PERIOD_PS / 2.0);
      CLK = 1'b0;
      #(PERIOD_PS / 2.0);
    end
  end

  // next cycle's inputs, launched at the hold time after a rising edge
  task automatic launch(input logic write, input logic [3:0] address, input logic [15:0] data);
    @(posedge CLK);
    #(HOLD_PS);
    WE = write;
    A = address;
    D = data;
  endtask

  // compare Q at a rising edge, with the previous read settled
  task automatic expect_q(input logic [15:0] word);
    @(posedge CLK);
    if (Q !== word) begin
      $display("mismatch %0.3f expected %h got %h", $realtime, word, Q);
      errors++;
    end
  endtask

  initial begin
    if (!$value$plusargs("vdd=%f", VDD)) $fatal(1, "model_access_tb: no +vdd=VOLTS");

    // write word 0, then word 15
    launch(1'b1, 4'd15, 16'hFFFF);
    launch(1'b0, 4'd0, 16'h0000);

    // read 0, 15, 0, 15
    launch(1'b0, 4'd15, 16'h0000);
    fork
      expect_q(16'h0000);
      launch(1'b0, 4'd0, 16'h0000);
    join
    fork
      expect_q(16'hFFFF);
      launch(1'b0, 4'd15, 16'h0000);
    join
    fork
      expect_q(16'h0000);
      launch(1'b1, 4'd1, 16'h1234);
    join
    expect_q(16'hFFFF);
    $display("model t_access_ns %0.6f", dut.t_access_ns);
    $display("model vmin_v %0.6f", dut.vmin_v);
    $display("model energy_pj %0.6f", dut.energy_pj);

    // macro_idd: write word k with the checkerboard, read it back (D held), k = 0 to 5; the energy
    // after cycle k's edge is read at the launch of cycle k + 1
    $display("idd pattern");
    for (int cycle = 0; cycle < IDD_CYCLES; cycle++) begin
      launch(cycle % 2 == 0, 4'(cycle / 2), (cycle / 2) % 2 ? 16'hAAAA : 16'h5555);
      if (cycle == IDD_FROM) idd_start_pj = dut.energy_pj;
      if (cycle == IDD_TO) idd_stop_pj = dut.energy_pj;
    end
    $display("model e_cycle_idd_pj %0.6f", (idd_stop_pj - idd_start_pj) / (IDD_TO - IDD_FROM));

    // below vmin: a read must give X and raise the flag
    #1;
    VDD = dut.vmin_v - 0.05;
    $display("low supply %0.3f V", VDD);
    launch(1'b0, 4'd0, 16'h0000);
    @(posedge CLK);
    @(posedge CLK);
    $display("low_supply_x %0d", (Q === 16'bx) && dut.low_supply_fail);
    $display("errors %0d", errors);
    $finish;
  end

endmodule
