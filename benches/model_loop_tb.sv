`timescale 1ns / 1fs

// Loop model with static controls, released at enable_ns
module model_loop_tb;
  logic clk_ref = 0;
  logic pfd_en = 0;
  logic guard_en = 0;
  logic guard_clr = 1;
  logic preset = 0;
  logic hold = 1;
  logic [3:0] band;
  logic [4:0] ip_code, ii_code, n_div;
  logic clk_div, guard, slip;

  catwalk_rnm_loop dut (.*);

  int value;
  real period_ns = 20.0;
  real first_ns = 20.0;
  real enable_ns = 0.0;
  real stop_ns = 2000.0;
  real scale = 1.0;
  real preset_ns = 0.0;
  real retune_ns = 0.0;
  int divider_log = 0;

  initial begin
    if (!$value$plusargs("band=%d", value)) $fatal(1, "model_loop_tb: +band= missing");
    band = value[3:0];
    if (!$value$plusargs("ip_code=%d", value)) $fatal(1, "model_loop_tb: +ip_code= missing");
    ip_code = value[4:0];
    if (!$value$plusargs("ii_code=%d", value)) $fatal(1, "model_loop_tb: +ii_code= missing");
    ii_code = value[4:0];
    if (!$value$plusargs("n_div=%d", value)) $fatal(1, "model_loop_tb: +n_div= missing");
    n_div = value[4:0];
    void'($value$plusargs("first_ns=%f", first_ns));
    void'($value$plusargs("enable_ns=%f", enable_ns));
    void'($value$plusargs("stop_ns=%f", stop_ns));
    void'($value$plusargs("ring_scale=%f", scale));
    dut.ring_scale = scale;
  end

  // n_div and the pump codes changed together at retune_ns, as the register block follows N
  initial begin
    string path;
    #0;
    if ($value$plusargs("divider_log=%s", path)) divider_log = $fopen(path, "w");
    if ($value$plusargs("retune_ns=%f", retune_ns)) begin
      int n_after, ip_after, ii_after;
      if (!$value$plusargs("n_after=%d", n_after)) $fatal(1, "model_loop_tb: +n_after= missing");
      if (!$value$plusargs("ip_after=%d", ip_after)) $fatal(1, "model_loop_tb: +ip_after= missing");
      if (!$value$plusargs("ii_after=%d", ii_after)) $fatal(1, "model_loop_tb: +ii_after= missing");
      #(retune_ns);
      n_div = n_after[4:0];
      ip_code = ip_after[4:0];
      ii_code = ii_after[4:0];
    end
  end

  always @(posedge clk_div) if (divider_log != 0) $fwrite(divider_log, "%.6f\n", $realtime);

  // preset from preset_ns on, which steps vint to vmid
  initial begin
    #0;
    if ($value$plusargs("preset_ns=%f", preset_ns)) begin
      #(preset_ns);
      preset = 1;
    end
  end

  // guard cleared in reset, PFD and integral pump released at enable_ns
  initial begin
    #5 guard_clr = 0;
    #(enable_ns - 5.0);
    pfd_en = 1;
    hold = 0;
  end

  // reference edge k at first_ns + k periods
  initial begin
    real edge_ns;
    #0;
    for (int k = 0; ; k++) begin
      edge_ns = first_ns + k * period_ns;
      if (edge_ns > stop_ns) break;
      #(edge_ns - $realtime) clk_ref = 1;
      #(0.5 * period_ns) clk_ref = 0;
    end
  end

  initial begin
    #0;
    #(stop_ns);
    $finish;
  end
endmodule
