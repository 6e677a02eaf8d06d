// March C- self-test of sram16x16

module bist_marchcm (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,

  // microcontroller port
  input  logic [3:0]  cpu_a,
  input  logic [15:0] cpu_d,
  input  logic        cpu_we,

  // macro pins
  output logic [3:0]  sram_a,
  output logic [15:0] sram_d,
  output logic        sram_we,
  input  logic [15:0] sram_q,

  // results
  output logic        busy,
  output logic        done,
  output logic        pass,
  output logic [15:0] fail_map
);

  // March C- elements: up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; down r0
  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  // step counters: background (0 solid, 1 checkerboard), element, address, second operation
  logic       background;
  logic [2:0] element;
  logic [3:0] address;
  logic       second;

  // issued operation, on the macro pins while running
  logic        running;
  logic [3:0]  test_a;
  logic [15:0] test_d;
  logic        test_we;

  // step that the macro captured at the last edge; its Q settles within the access time, so it is
  // compared at the next edge
  logic       check_read;
  logic       check_last;
  logic [3:0] check_address;
  logic       check_background;
  logic       check_inverse;

  // background word: solid 0x0000, or 0x5555 on even and 0xAAAA on odd words for a true checkerboard
  function automatic logic [15:0] pattern(input logic checkerboard, input logic [3:0] word, input logic inverse);
    logic [15:0] base;
    base = checkerboard ? (word[0] ? 16'hAAAA : 16'h5555) : 16'h0000;
    return inverse ? ~base : base;
  endfunction

  function automatic logic two_steps(input logic [2:0] e);
    return e != 3'd0 && e != LAST_ELEMENT;
  endfunction

  function automatic logic descending(input logic [2:0] e);
    return e >= 3'd3;
  endfunction

  // write in element 0 and in the second step of elements 1 to 4
  function automatic logic is_write(input logic [2:0] e, input logic s);
    return e == 3'd0 || s;
  endfunction

  // value of a step: w0 r0 w1 r1 w0 r0 w1 r1 w0 r0, element by element
  function automatic logic step_value(input logic [2:0] e, input logic s);
    case (e)
      3'd1, 3'd3: return s;
      3'd2, 3'd4: return !s;
      default:    return 1'b0;
    endcase
  endfunction

  // advance to the next step
  logic       next_background;
  logic [2:0] next_element;
  logic [3:0] next_address;
  logic       next_second;
  logic       last_step;

  always_comb begin
    next_background = background;
    next_element    = element;
    next_address    = address;
    next_second     = 1'b0;
    last_step       = 1'b0;

    if (two_steps(element) && !second) begin
      next_second = 1'b1;
    end else if (address != (descending(element) ? 4'd0 : 4'd15)) begin
      next_address = descending(element) ? address - 4'd1 : address + 4'd1;
    end else if (element != LAST_ELEMENT) begin
      next_element = element + 3'd1;
      next_address = descending(element + 3'd1) ? 4'd15 : 4'd0;
    end else begin
      next_background = 1'b1;
      next_element    = 3'd0;
      next_address    = 4'd0;
      last_step       = background;
    end
  end

  // sequence the steps and register the macro inputs
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      running    <= 1'b0;
      busy       <= 1'b0;
      background <= 1'b0;
      element    <= 3'd0;
      address    <= 4'd0;
      second     <= 1'b0;
      test_a     <= 4'd0;
      test_d     <= 16'h0000;
      test_we    <= 1'b0;
    end else if (!busy && start) begin
      // issue w0 at word 0 of the solid background
      running    <= 1'b1;
      busy       <= 1'b1;
      background <= 1'b0;
      element    <= 3'd0;
      address    <= 4'd0;
      second     <= 1'b0;
      test_a     <= 4'd0;
      test_d     <= pattern(1'b0, 4'd0, 1'b0);
      test_we    <= 1'b1;
    end else if (running) begin
      background <= next_background;
      element    <= next_element;
      address    <= next_address;
      second     <= next_second;
      test_a     <= next_address;
      // a read puts its expected word on D, which the macro ignores, so D needs no mux of its own
      test_d     <= pattern(next_background, next_address, step_value(next_element, next_second));
      test_we    <= is_write(next_element, next_second);
      if (last_step) begin
        running <= 1'b0;
        test_we <= 1'b0;
      end
    end else if (check_last) begin
      busy <= 1'b0;
    end
  end

  // follow each read through the macro's cycle
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      check_read       <= 1'b0;
      check_last       <= 1'b0;
      check_address    <= 4'd0;
      check_background <= 1'b0;
      check_inverse    <= 1'b0;
    end else begin
      check_read       <= running && !test_we;
      check_last       <= running && last_step;
      check_address    <= test_a;
      check_background <= background;
      check_inverse    <= step_value(element, second);
    end
  end

  // compare Q one cycle after the read was issued; !== so that an unknown Q counts as a failure in
  // simulation (synthesis treats it as !=)
  logic mismatch;
  assign mismatch = check_read && (sram_q !== pattern(check_background, check_address, check_inverse));

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      done     <= 1'b0;
      fail_map <= 16'h0000;
    end else if (!busy && start) begin
      done     <= 1'b0;
      fail_map <= 16'h0000;
    end else begin
      if (mismatch)
        fail_map[check_address] <= 1'b1;
      if (check_last)
        done <= 1'b1;
    end
  end

  assign pass = done && fail_map == 16'h0000;

  // pass the microcontroller through while no test step is on the pins; a write from it during the test
  // is dropped, because the test overwrites every word
  assign sram_a  = running ? test_a  : cpu_a;
  assign sram_d  = running ? test_d  : cpu_d;
  assign sram_we = running ? test_we : cpu_we;

endmodule
