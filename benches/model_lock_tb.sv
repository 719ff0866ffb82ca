`timescale 1ns / 1fs

// The model with catwalk_ctrl from reset, then a reference phase-modulated by a set of tones
module model_lock_tb;
  logic clk_ref = 0;
  logic rst_n = 1;
  logic [4:0] n_div;
  logic clk_div, clk_en, lock, ref_lost, cal_fail;
  logic [4:0] divider_n;

  catwalk_rnm dut (.*);

  localparam int TONES = 64;
  int value, tones;
  real period_ns = 20.0;
  real first_ns = 10.0;
  real modulation_ns = 1.0e9;
  real stop_ns = 40000.0;
  real tone_hz [TONES];
  real tone_s [TONES];
  real tone_rad [TONES];

  initial begin
    string path;
    int fd, count;
    if (!$value$plusargs("n_div=%d", value)) $fatal(1, "model_lock_tb: +n_div= missing");
    n_div = value[4:0];
    void'($value$plusargs("stop_ns=%f", stop_ns));
    void'($value$plusargs("first_ns=%f", first_ns));
    void'($value$plusargs("modulation_ns=%f", modulation_ns));
    tones = 0;
    if ($value$plusargs("tones=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "model_lock_tb: cannot open %s", path);
      while (tones < TONES) begin
        count = $fscanf(fd, "%e %e %e\n", tone_hz[tones], tone_s[tones], tone_rad[tones]);
        if (count != 3) break;
        tones++;
      end
      $fclose(fd);
    end
  end

  initial begin
    #0;
    #(modulation_ns);
    $display("band=%0d ip_code=%0d ii_code=%0d", dut.band, dut.ip_code, dut.ii_code);
  end

  // A reset pulse before the first reference edge. It falls at time zero rather than starting low,
  // so that every asynchronous reset sees an edge in both simulators and the divider's N is set
  // before the loop starts counting at 1 fs.
  initial begin
    rst_n = 0;
    #5 rst_n = 1;
  end

  // edge k at first_ns + k periods, shifted by the tones from modulation_ns on
  function automatic real shift_ns(input real at_ns);
    real shift;
    shift = 0.0;
    if (at_ns >= modulation_ns)
      for (int j = 0; j < tones; j++)
        shift += tone_s[j] * 1.0e9 * $sin(2.0 * 3.141592653589793 * tone_hz[j] * at_ns * 1.0e-9 + tone_rad[j]);
    return shift;
  endfunction

  initial begin
    real nominal_ns, edge_ns;
    #0;
    for (int k = 0; ; k++) begin
      nominal_ns = first_ns + k * period_ns;
      if (nominal_ns > stop_ns) break;
      edge_ns = nominal_ns + shift_ns(nominal_ns);
      #(edge_ns - $realtime) clk_ref = 1;
      #(0.5 * period_ns) clk_ref = 0;
    end
    $finish;
  end
endmodule
