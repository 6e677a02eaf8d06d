// sram16x16 real-number model
//
// Times in ps (timescale 1ps/1fs); the parameter file gives them in ns. model_check measures the
// delays, energies and leakage at two supplies of one corner (vdd_v), and the model takes them to
// VDD at each rising edge by the laws below, which also extrapolate outside the two supplies.
`timescale 1ps/1fs

module sram16x16_model (
    input  logic        CLK,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  real         VDD
);

  // storage, reachable by hierarchical reference for planted faults
  logic [15:0] mem [0:15];

  // the two characterised supplies and the values at each, from the file named by +sram_params
  real vdd_low_v, vdd_high_v;
  real t_clk_wl_low, t_clk_wl_high, t_bl_low, t_bl_high, t_sense_low, t_sense_high;
  real t_clk_ole_low, t_clk_ole_high, t_ole_q_low, t_ole_q_high;
  real e_read_low, e_read_high, e_read_one_low, e_read_one_high, e_q_low, e_q_high, e_write_low, e_write_high;
  real e_d_low, e_d_high, e_a_low, e_a_high, e_we_low, e_we_high;
  real leak_bit_low, leak_bit_high, leak_periphery_low, leak_periphery_high;
  real rsnm_mean_mv_0, rsnm_mean_mv_per_v, rsnm_sigma_mv_0, rsnm_sigma_mv_per_v;
  real wm_mean_mv_0, wm_mean_mv_per_v, wm_sigma_mv_0, wm_sigma_mv_per_v;

  // figures at VDD, set at each rising edge
  real t_read1_ns;      // a Q bit that rises: clock to wordline, bitline to the sense trip, sense to Q
  real t_read0_ns;      // a Q bit that falls: clock to OLE, latch open to Q
  real t_access_ns;
  real e_read_pj, e_read_one_pj, e_q_pj, e_write_pj, e_d_pj, e_a_pj, e_we_pj;
  real p_leak_nw;
  logic timing_valid;
  real energy_pj;
  real vmin_rsnm_v, vmin_wm_v, vmin_v;
  logic low_supply_fail;

  // the values of one parameter line, or stop; count is the number of values it must carry
  task automatic lookup(input string path, input string name, input int count, output real low, output real high);
    int file, found, matched;
    string line, key;
    real first, second, extra;
    found = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sram16x16_model: cannot open parameter file '%s'", path);
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if ($sscanf(line, "%s", key) != 1 || key.substr(0, 0) == "#" || key != name) continue;
      matched = $sscanf(line, "%s %f %f %f", key, first, second, extra);
      if (matched != count + 1)
        $fatal(1, "sram16x16_model: parameter %s has %0d values in '%s', not %0d", name, matched - 1, path, count);
      low = first;
      high = (count == 2) ? second : first;
      found = found + 1;
    end
    $fclose(file);
    if (found != 1) $fatal(1, "sram16x16_model: parameter %s found %0d times in '%s', not once", name, found, path);
  endtask

  // share of the way from the lower characterised supply to the higher
  function automatic real share(input real vdd);
    return (vdd - vdd_low_v) / (vdd_high_v - vdd_low_v);
  endfunction

  // speed (1/t) linear in supply, t = k / (VDD - Vt) with k and Vt set by the two points; 0 where
  // the law has no finite delay, and a read there gives an unknown Q
  function automatic real delay_at(input real low, input real high, input real vdd);
    real speed;
    speed = 1.0 / low + (1.0 / high - 1.0 / low) * share(vdd);
    return (speed > 0.0) ? 1.0 / speed : 0.0;
  endfunction

  // E / VDD^2 linear in supply: switched capacitance that moves a little with supply
  function automatic real energy_at(input real low, input real high, input real vdd);
    real capacitance_low, capacitance_high;
    capacitance_low = low / (vdd_low_v * vdd_low_v);
    capacitance_high = high / (vdd_high_v * vdd_high_v);
    return vdd * vdd * (capacitance_low + (capacitance_high - capacitance_low) * share(vdd));
  endfunction

  // log-linear in supply, as subthreshold leakage under DIBL
  function automatic real leakage_at(input real low, input real high, input real vdd);
    return $exp($ln(low) + ($ln(high) - $ln(low)) * share(vdd));
  endfunction

  // bits that are 1, an unknown bit not counted; Icarus 13's $countones miscounts an expression
  // (16'h00ff ^ 16'h0f0f gave 19)
  function automatic int ones(input logic [15:0] bits);
    int count;
    count = 0;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (bits[bit_index] === 1'b1) count++;
    return count;
  endfunction

  // supply where a margin's mean - 4 sigma line reaches zero
  function automatic real zero_crossing(input real mean_0, input real mean_per_v,
                                        input real sigma_0, input real sigma_per_v);
    real slope;
    slope = mean_per_v - 4.0 * sigma_per_v;
    if (slope <= 0.0) $fatal(1, "sram16x16_model: a margin fit does not rise with supply (slope %f mV/V)", slope);
    return (4.0 * sigma_0 - mean_0) / slope;
  endfunction

  // the figures at a supply
  task automatic evaluate(input real vdd);
    real t_clk_wl, t_bl, t_sense, t_clk_ole, t_ole_q;
    t_clk_wl  = delay_at(t_clk_wl_low, t_clk_wl_high, vdd);
    t_bl      = delay_at(t_bl_low, t_bl_high, vdd);
    t_sense   = delay_at(t_sense_low, t_sense_high, vdd);
    t_clk_ole = delay_at(t_clk_ole_low, t_clk_ole_high, vdd);
    t_ole_q   = delay_at(t_ole_q_low, t_ole_q_high, vdd);
    timing_valid = t_clk_wl > 0.0 && t_bl > 0.0 && t_sense > 0.0 && t_clk_ole > 0.0 && t_ole_q > 0.0;
    t_read1_ns  = t_clk_wl + t_bl + t_sense;
    t_read0_ns  = t_clk_ole + t_ole_q;
    t_access_ns = (t_read1_ns > t_read0_ns) ? t_read1_ns : t_read0_ns;
    e_read_pj  = energy_at(e_read_low, e_read_high, vdd);
    e_read_one_pj = energy_at(e_read_one_low, e_read_one_high, vdd);
    e_write_pj = energy_at(e_write_low, e_write_high, vdd);
    e_q_pj     = energy_at(e_q_low, e_q_high, vdd);
    e_d_pj     = energy_at(e_d_low, e_d_high, vdd);
    e_a_pj     = energy_at(e_a_low, e_a_high, vdd);
    e_we_pj    = energy_at(e_we_low, e_we_high, vdd);
    p_leak_nw  = vdd * (256.0 * leakage_at(leak_bit_low, leak_bit_high, vdd) * 1e-3 + leakage_at(leak_periphery_low, leak_periphery_high, vdd));
  endtask

  // read the parameters
  initial begin : load
    string path;
    real unused;
    if (!$value$plusargs("sram_params=%s", path)) $fatal(1, "sram16x16_model: no +sram_params=PATH");
    lookup(path, "vdd_v", 2, vdd_low_v, vdd_high_v);
    if (vdd_low_v < 0.3 || vdd_high_v < vdd_low_v + 0.05)
      $fatal(1, "sram16x16_model: vdd_v in '%s' is not two rising supplies of this macro (%f, %f V)",
             path, vdd_low_v, vdd_high_v);
    lookup(path, "t_clk_wl_ns", 2, t_clk_wl_low, t_clk_wl_high);
    lookup(path, "t_bl_ns", 2, t_bl_low, t_bl_high);
    lookup(path, "t_sense_ns", 2, t_sense_low, t_sense_high);
    lookup(path, "t_clk_ole_ns", 2, t_clk_ole_low, t_clk_ole_high);
    lookup(path, "t_ole_q_ns", 2, t_ole_q_low, t_ole_q_high);
    lookup(path, "e_read_pj", 2, e_read_low, e_read_high);
    lookup(path, "e_read_one_pj", 2, e_read_one_low, e_read_one_high);
    lookup(path, "e_q_pj", 2, e_q_low, e_q_high);
    lookup(path, "e_write_pj", 2, e_write_low, e_write_high);
    lookup(path, "e_d_pj", 2, e_d_low, e_d_high);
    lookup(path, "e_a_pj", 2, e_a_low, e_a_high);
    lookup(path, "e_we_pj", 2, e_we_low, e_we_high);
    lookup(path, "leak_pa_per_bit", 2, leak_bit_low, leak_bit_high);
    lookup(path, "i_leak_periphery_na", 2, leak_periphery_low, leak_periphery_high);
    if (t_clk_wl_low <= 0.0 || t_bl_low <= 0.0 || t_sense_low <= 0.0 || t_clk_ole_low <= 0.0 || t_ole_q_low <= 0.0 ||
        t_clk_wl_high <= 0.0 || t_bl_high <= 0.0 || t_sense_high <= 0.0 || t_clk_ole_high <= 0.0 || t_ole_q_high <= 0.0 ||
        leak_bit_low <= 0.0 || leak_bit_high <= 0.0 || leak_periphery_low <= 0.0 || leak_periphery_high <= 0.0)
      $fatal(1, "sram16x16_model: a delay or leakage in '%s' is not positive", path);
    lookup(path, "rsnm_mean_mv_0", 1, rsnm_mean_mv_0, unused);
    lookup(path, "rsnm_mean_mv_per_v", 1, rsnm_mean_mv_per_v, unused);
    lookup(path, "rsnm_sigma_mv_0", 1, rsnm_sigma_mv_0, unused);
    lookup(path, "rsnm_sigma_mv_per_v", 1, rsnm_sigma_mv_per_v, unused);
    lookup(path, "wm_mean_mv_0", 1, wm_mean_mv_0, unused);
    lookup(path, "wm_mean_mv_per_v", 1, wm_mean_mv_per_v, unused);
    lookup(path, "wm_sigma_mv_0", 1, wm_sigma_mv_0, unused);
    lookup(path, "wm_sigma_mv_per_v", 1, wm_sigma_mv_per_v, unused);

    vmin_rsnm_v = zero_crossing(rsnm_mean_mv_0, rsnm_mean_mv_per_v, rsnm_sigma_mv_0, rsnm_sigma_mv_per_v);
    vmin_wm_v   = zero_crossing(wm_mean_mv_0, wm_mean_mv_per_v, wm_sigma_mv_0, wm_sigma_mv_per_v);
    vmin_v      = (vmin_rsnm_v > vmin_wm_v) ? vmin_rsnm_v : vmin_wm_v;
    energy_pj   = 0.0;
    evaluate(vdd_high_v);
    $display("sram16x16_model: %s: characterised at %.3f and %.3f V; t_access %.4f ns at %.3f V; vmin %.4f V (rsnm %.4f, wm %.4f)",
             path, vdd_low_v, vdd_high_v, t_access_ns, vdd_high_v, vmin_v, vmin_rsnm_v, vmin_wm_v);
  end

  always_comb low_supply_fail = (VDD < vmin_v);

  // inputs and output at the last edge, for the energy of what changed
  realtime last_edge = 0;
  logic we_last;
  logic [3:0] a_last;
  logic [15:0] d_last, q_last;

  // a cycle's energy: the read (and each bit it reads as 1, and each Q bit it changes) or the write,
  // each input pin that changed since the last edge, and leakage since then
  always @(posedge CLK) begin : cycle
    logic [15:0] word;
    evaluate(VDD);

    // standby energy since the last edge, nW x ns = 1e-6 pJ; then the pins that changed
    energy_pj = energy_pj + p_leak_nw * ($realtime - last_edge) * 1e-3 * 1e-6;
    last_edge = $realtime;
    energy_pj = energy_pj + e_d_pj * ones(D ^ d_last) + e_a_pj * ones(16'(A ^ a_last))
                + e_we_pj * ones(16'(WE ^ we_last));
    d_last = D;
    a_last = A;
    we_last = WE;

    if (WE) begin
      energy_pj = energy_pj + e_write_pj;
      if (low_supply_fail) begin
        $display("sram16x16_model: %0.1f ps: write of word %0d at VDD %.3f V below vmin %.3f V: the word is corrupted",
                 $realtime, A, VDD, vmin_v);
        mem[A] <= 16'bx;
      end else begin
        mem[A] <= D;
      end
    end else begin
      energy_pj = energy_pj + e_read_pj;
      word = mem[A];
      if (low_supply_fail || !timing_valid) begin
        $display("sram16x16_model: %0.1f ps: read of word %0d at VDD %.3f V (vmin %.3f V%s): Q is unknown",
                 $realtime, A, VDD, vmin_v, timing_valid ? "" : ", no finite delay at this supply");
        Q <= 16'bx;
        q_last = 16'bx;
      end else begin
        energy_pj = energy_pj + e_read_one_pj * ones(word) + e_q_pj * ones(word ^ q_last);
        q_last = word;
        // each bit that changes takes its own edge's delay
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
          if (word[bit_index] !== Q[bit_index])
            Q[bit_index] <= #((word[bit_index] === 1'b1 ? t_read1_ns : t_read0_ns) * 1000.0) word[bit_index];
        end
      end
    end
  end

endmodule
