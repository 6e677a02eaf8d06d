// sram16x16 real-number model
//
// Times in ps (timescale 1ps/1fs); the parameter file gives them in ns.
// Delays and energies hold at the supply and corner where model_check measured them (vdd_v,
// process, temp_c); the model does not scale them with VDD. VDD sets only the margin check.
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

  // parameters from the file named by +sram_params
  real vdd_char_v;
  real t_clk_wl_ns, t_bl_ns, t_sense_ns;
  real t_clk_ole_ns, t_ole_q_ns;
  real e_read_char_pj, e_write_char_pj;
  real leak_pa_per_bit, i_leak_periphery_na;
  real rsnm_mean_mv_0, rsnm_mean_mv_per_v, rsnm_sigma_mv_0, rsnm_sigma_mv_per_v;
  real wm_mean_mv_0, wm_mean_mv_per_v, wm_sigma_mv_0, wm_sigma_mv_per_v;

  // figures for the user
  real t_read1_ns;      // a Q bit that rises: clock to wordline, bitline to the sense trip, sense to Q
  real t_read0_ns;      // a Q bit that falls: clock to OLE, latch open to Q
  real t_access_ns;
  real e_read_pj, e_write_pj;
  real energy_pj;
  real p_leak_nw;
  real vmin_rsnm_v, vmin_wm_v, vmin_v;
  logic low_supply_fail;

  // one parameter by name, or stop
  function automatic real lookup(input string path, input string name);
    int file, found;
    string line, key;
    real value, result;
    found = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sram16x16_model: cannot open parameter file '%s'", path);
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if ($sscanf(line, "%s", key) != 1 || key.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s %f", key, value) == 2 && key == name) begin
        result = value;
        found = found + 1;
      end
    end
    $fclose(file);
    if (found != 1) $fatal(1, "sram16x16_model: parameter %s found %0d times in '%s', not once", name, found, path);
    return result;
  endfunction

  // supply where a margin's mean - 4 sigma line reaches zero
  function automatic real zero_crossing(input real mean_0, input real mean_per_v,
                                        input real sigma_0, input real sigma_per_v);
    real slope;
    slope = mean_per_v - 4.0 * sigma_per_v;
    if (slope <= 0.0) $fatal(1, "sram16x16_model: a margin fit does not rise with supply (slope %f mV/V)", slope);
    return (4.0 * sigma_0 - mean_0) / slope;
  endfunction

  // read the parameters and form the model's equations
  initial begin : load
    string path;
    if (!$value$plusargs("sram_params=%s", path)) $fatal(1, "sram16x16_model: no +sram_params=PATH");
    vdd_char_v          = lookup(path, "vdd_v");
    t_clk_wl_ns         = lookup(path, "t_clk_wl_ns");
    t_bl_ns             = lookup(path, "t_bl_ns");
    t_sense_ns          = lookup(path, "t_sense_ns");
    t_clk_ole_ns        = lookup(path, "t_clk_ole_ns");
    t_ole_q_ns          = lookup(path, "t_ole_q_ns");
    e_read_char_pj      = lookup(path, "e_read_pj");
    e_write_char_pj     = lookup(path, "e_write_pj");
    leak_pa_per_bit     = lookup(path, "leak_pa_per_bit");
    i_leak_periphery_na = lookup(path, "i_leak_periphery_na");
    rsnm_mean_mv_0      = lookup(path, "rsnm_mean_mv_0");
    rsnm_mean_mv_per_v  = lookup(path, "rsnm_mean_mv_per_v");
    rsnm_sigma_mv_0     = lookup(path, "rsnm_sigma_mv_0");
    rsnm_sigma_mv_per_v = lookup(path, "rsnm_sigma_mv_per_v");
    wm_mean_mv_0        = lookup(path, "wm_mean_mv_0");
    wm_mean_mv_per_v    = lookup(path, "wm_mean_mv_per_v");
    wm_sigma_mv_0       = lookup(path, "wm_sigma_mv_0");
    wm_sigma_mv_per_v   = lookup(path, "wm_sigma_mv_per_v");

    t_read1_ns  = t_clk_wl_ns + t_bl_ns + t_sense_ns;
    t_read0_ns  = t_clk_ole_ns + t_ole_q_ns;
    t_access_ns = (t_read1_ns > t_read0_ns) ? t_read1_ns : t_read0_ns;
    e_read_pj   = e_read_char_pj;
    e_write_pj  = e_write_char_pj;
    p_leak_nw   = vdd_char_v * (256.0 * leak_pa_per_bit * 1e-3 + i_leak_periphery_na);
    vmin_rsnm_v = zero_crossing(rsnm_mean_mv_0, rsnm_mean_mv_per_v, rsnm_sigma_mv_0, rsnm_sigma_mv_per_v);
    vmin_wm_v   = zero_crossing(wm_mean_mv_0, wm_mean_mv_per_v, wm_sigma_mv_0, wm_sigma_mv_per_v);
    vmin_v      = (vmin_rsnm_v > vmin_wm_v) ? vmin_rsnm_v : vmin_wm_v;
    energy_pj   = 0.0;
    $display("sram16x16_model: %s: t_access %.4f ns (read of 1 %.4f, read of 0 %.4f), vmin %.4f V (rsnm %.4f, wm %.4f), leakage %.3f nW",
             path, t_access_ns, t_read1_ns, t_read0_ns, vmin_v, vmin_rsnm_v, vmin_wm_v, p_leak_nw);
  end

  always_comb low_supply_fail = (VDD < vmin_v);

  // standby energy between edges, nW x ns = 1e-6 pJ
  realtime last_edge = 0;

  always @(posedge CLK) begin : cycle
    logic [15:0] word;
    energy_pj = energy_pj + p_leak_nw * ($realtime - last_edge) * 1e-3 * 1e-6;
    last_edge = $realtime;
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
      if (low_supply_fail) begin
        $display("sram16x16_model: %0.1f ps: read of word %0d at VDD %.3f V below vmin %.3f V: Q is unknown",
                 $realtime, A, VDD, vmin_v);
        Q <= #(t_access_ns * 1000.0) 16'bx;
      end else begin
        // each bit that changes takes its own edge's delay
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
          if (word[bit_index] !== Q[bit_index])
            Q[bit_index] <= #((word[bit_index] === 1'b1 ? t_read1_ns : t_read0_ns) * 1000.0) word[bit_index];
        end
      end
    end
  end

endmodule
