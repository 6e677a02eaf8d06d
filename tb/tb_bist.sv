// March C- self-test on the sram16x16 model
`timescale 1ns/1ps

module tb_bist;

  localparam real PERIOD_NS = 10.0;
  // the test's registers launch A, D and WE this long after the rising edge
  localparam real LAUNCH_NS = 0.1;
  localparam int STEPS = 320;
  localparam int DONE_EDGE = STEPS + 1;
  localparam int TIMEOUT = 400;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [3:0]  cpu_a = 4'd0;
  logic [15:0] cpu_d = 16'h0000;
  logic        cpu_we = 1'b0;
  logic [3:0]  sram_a;
  logic [15:0] sram_d;
  logic        sram_we;
  logic [15:0] sram_q;
  logic        busy, done, pass;
  logic [15:0] fail_map;
  real         vdd = 1.2;

  logic [3:0]  pin_a;
  logic [15:0] pin_d;
  logic        pin_we;

  bist_marchcm bist (
    .clk, .rst_n, .start, .cpu_a, .cpu_d, .cpu_we,
    .sram_a, .sram_d, .sram_we, .sram_q,
    .busy, .done, .pass, .fail_map
  );

  assign #(LAUNCH_NS) pin_a  = sram_a;
  assign #(LAUNCH_NS) pin_d  = sram_d;
  assign #(LAUNCH_NS) pin_we = sram_we;

  sram16x16_model model (.CLK(clk), .WE(pin_we), .A(pin_a), .D(pin_d), .Q(sram_q), .VDD(vdd));

  always #(PERIOD_NS / 2) clk = !clk;

  // check bookkeeping
  string case_name;
  int checks = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok, input string detail);
    string verdict = "ok";
    checks++;
    if (!ok) begin
      failed++;
      verdict = "FAIL";
    end
    $display("check %s %s: %s (%s)", case_name, name, verdict, detail);
  endtask

  // memory faults, placed in the model's mem between edges
  typedef enum {NONE, STUCK_AT_0, STUCK_AT_1, NO_RISE, COUPLING, ALIAS} fault_t;
  fault_t fault = NONE;
  int word = 0, bit_index = 0, aggressor_word = 0, aggressor_bit = 0;
  logic previous = 1'bx;
  logic last_we;
  logic [3:0] last_a;

  always @(posedge clk) begin
    last_we = pin_we;
    last_a  = pin_a;
  end

  always @(negedge clk) begin
    case (fault)
      STUCK_AT_0: model.mem[word][bit_index] = 1'b0;
      STUCK_AT_1: model.mem[word][bit_index] = 1'b1;
      NO_RISE: begin
        if (previous === 1'b0 && model.mem[word][bit_index] === 1'b1)
          model.mem[word][bit_index] = 1'b0;
        previous = model.mem[word][bit_index];
      end
      COUPLING: begin
        if (previous === 1'b0 && model.mem[aggressor_word][aggressor_bit] === 1'b1)
          model.mem[word][bit_index] = 1'b1;
        previous = model.mem[aggressor_word][aggressor_bit];
      end
      // address aggressor_word reaches word: its writes land there and its reads return that word
      ALIAS: begin
        if (last_we === 1'b1 && last_a == aggressor_word[3:0])
          model.mem[word] = model.mem[aggressor_word];
        else
          model.mem[aggressor_word] = model.mem[word];
      end
      default: ;
    endcase
  end

  // keep the microcontroller writing during the test; none of it may reach the macro
  bit cpu_noise = 1'b0;
  integer noise_seed = 1;

  always @(negedge clk)
    if (cpu_noise) begin
      cpu_we = 1'b1;
      cpu_a  = 4'($random(noise_seed));
      cpu_d  = 16'($random(noise_seed));
    end

  // March C- steps as the macro should capture them: {we, a, d}
  logic [20:0] expected_steps [0:STEPS-1];

  task automatic build_steps();
    int n = 0;
    for (int checkerboard = 0; checkerboard < 2; checkerboard++) begin
      for (int element = 0; element < 6; element++) begin
        for (int k = 0; k < 16; k++) begin
          int a = element >= 3 ? 15 - k : k;
          logic [15:0] base = checkerboard ? (a % 2 ? 16'hAAAA : 16'h5555) : 16'h0000;
          case (element)
            0: expected_steps[n++] = {1'b1, 4'(a), base};
            1: begin expected_steps[n++] = {1'b0, 4'(a), 16'h0}; expected_steps[n++] = {1'b1, 4'(a), ~base}; end
            2: begin expected_steps[n++] = {1'b0, 4'(a), 16'h0}; expected_steps[n++] = {1'b1, 4'(a), base}; end
            3: begin expected_steps[n++] = {1'b0, 4'(a), 16'h0}; expected_steps[n++] = {1'b1, 4'(a), ~base}; end
            4: begin expected_steps[n++] = {1'b0, 4'(a), 16'h0}; expected_steps[n++] = {1'b1, 4'(a), base}; end
            5: expected_steps[n++] = {1'b0, 4'(a), 16'h0};
          endcase
        end
      end
    end
    if (n != STEPS) $fatal(1, "March C- table has %0d steps, not %0d", n, STEPS);
  endtask

  // run the self-test once and check its sequence, timing and result
  task automatic run_test(input logic [15:0] expected_map, input bit expected_pass);
    int wrong_steps = 0;
    int first_wrong = -1;
    int done_edge = -1;
    int busy_low = 0;
    logic [20:0] seen;

    @(negedge clk) start = 1'b1;
    @(posedge clk);
    @(negedge clk) start = 1'b0;

    cpu_noise = 1'b1;

    for (int edge_count = 1; edge_count <= TIMEOUT && done_edge < 0; edge_count++) begin
      @(posedge clk);
      if (edge_count <= STEPS) begin
        seen = {pin_we, pin_a, pin_we ? pin_d : 16'h0};
        if (seen !== expected_steps[edge_count - 1]) begin
          wrong_steps++;
          if (first_wrong < 0) first_wrong = edge_count - 1;
        end
      end
      #(LAUNCH_NS);
      if (done === 1'b1) done_edge = edge_count;
      else if (busy !== 1'b1) busy_low++;
    end
    @(negedge clk) cpu_noise = 1'b0;
    cpu_we = 1'b0;

    check("sequence", wrong_steps == 0,
          $sformatf("%0d of %0d steps differ from March C-, first at step %0d", wrong_steps, STEPS, first_wrong));
    check("done", done_edge == DONE_EDGE && busy_low == 0,
          $sformatf("done after edge %0d, expected %0d; busy low on %0d edges before it", done_edge, DONE_EDGE, busy_low));
    check("fail_map", fail_map === expected_map,
          $sformatf("map %h, expected %h", fail_map, expected_map));
    check("pass", pass === expected_pass && busy === 1'b0,
          $sformatf("pass %b busy %b, expected pass %b", pass, busy, expected_pass));
  endtask

  // write and read one word through the idle test
  task automatic check_passthrough();
    logic [15:0] word_read;
    @(negedge clk) begin cpu_we = 1'b1; cpu_a = 4'd7; cpu_d = 16'h1234; end
    @(negedge clk) begin cpu_we = 1'b0; cpu_a = 4'd7; end
    @(negedge clk) cpu_a = 4'd0;
    @(posedge clk) word_read = sram_q;
    check("passthrough", word_read === 16'h1234,
          $sformatf("wrote 1234 to word 7 through the idle test, read %h", word_read));
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME");
    build_steps();

    // reset for two edges
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    if (case_name == "fault_free") begin
      run_test(16'h0000, 1'b1);
      check_passthrough();
    end
    else if (case_name == "fault_free_0v85") begin
      vdd = 0.85;
      run_test(16'h0000, 1'b1);
      check_passthrough();
    end
    // r1 reads bit 7 of word 3 as 0 in both backgrounds
    else if (case_name == "stuck_at_0") begin
      fault = STUCK_AT_0; word = 3; bit_index = 7;
      run_test(16'h0008, 1'b0);
    end
    // r0 reads bit 0 of word 12 as 1 in both backgrounds
    else if (case_name == "stuck_at_1") begin
      fault = STUCK_AT_1; word = 12; bit_index = 0;
      run_test(16'h1000, 1'b0);
    end
    // bit 2 of word 6 cannot rise: the r1 after each w1 reads it as 0
    else if (case_name == "no_rise") begin
      fault = NO_RISE; word = 6; bit_index = 2;
      run_test(16'h0040, 1'b0);
    end
    // a rise of word 2 bit 4 sets word 10 bit 4: ascending r0 w1 and r1 w0 then read the victim wrong
    else if (case_name == "coupling_up") begin
      fault = COUPLING; aggressor_word = 2; aggressor_bit = 4; word = 10; bit_index = 4;
      run_test(16'h0400, 1'b0);
    end
    // a rise of word 13 bit 9 sets word 4 bit 9: descending r0 w1 then reads the victim as 1
    else if (case_name == "coupling_down") begin
      fault = COUPLING; aggressor_word = 13; aggressor_bit = 9; word = 4; bit_index = 9;
      run_test(16'h0010, 1'b0);
    end
    // address 5 reaches word 9: ascending elements see word 9 changed through address 5, descending ones
    // see address 5 return what was written to word 9
    else if (case_name == "alias") begin
      fault = ALIAS; aggressor_word = 5; word = 9;
      run_test(16'h0220, 1'b0);
    end
    // below vmin_v every read returns unknown bits, so every word fails
    else if (case_name == "low_supply") begin
      #1;
      check("vmin_v", model.vmin_v > 0.1 && model.vmin_v < 1.32,
            $sformatf("model vmin_v %.3f V", model.vmin_v));
      vdd = model.vmin_v - 0.05;
      run_test(16'hFFFF, 1'b0);
    end
    else
      $fatal(1, "unknown case %s", case_name);

    $display("case %s: %0d checks, %0d failed", case_name, checks, failed);
    $finish;
  end

endmodule
