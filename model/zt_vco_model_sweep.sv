`timescale 1ps/1fs

// Runs zt_vco_model over the cases of +zt_cases=FILE (code, vtune, vdd, temp_c a line) and prints
// each frequency, fundamental swing and mean gate voltage; with +zt_count_ns=T it also counts DIV4
// rising edges over T ns of each case.
module zt_vco_model_sweep;

  real vtune, vdd, temp_c, freq_hz;
  logic [3:0] band;
  logic en, div4;
  integer div4_edges;

  zt_vco_model dut (.vtune(vtune), .band(band), .vdd(vdd), .temp_c(temp_c), .en(en), .freq_hz(freq_hz), .div4(div4));

  always @(posedge div4) div4_edges = div4_edges + 1;

  initial begin : sweep
    string path, line;
    integer fd, matched, code, index;
    real tune, supply, temperature, count_ns;

    if (!$value$plusargs("zt_cases=%s", path)) $fatal(1, "zt_vco_model_sweep: no +zt_cases=FILE");
    if (!$value$plusargs("zt_count_ns=%f", count_ns)) count_ns = 0.0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "zt_vco_model_sweep: cannot open %s", path);

    en = 1'b0;
    band = 4'd0;
    vtune = 0.9;
    vdd = 1.8;
    temp_c = 27.0;
    div4_edges = 0;
    #1000;

    index = 0;
    while ($fgets(line, fd)) begin
      matched = $sscanf(line, "%d %f %f %f", code, tune, supply, temperature);
      if (matched <= 0) continue;
      if (matched != 4) $fatal(1, "zt_vco_model_sweep: %s: not code, vtune, vdd and temp_c: %s", path, line);
      band = code;
      vtune = tune;
      vdd = supply;
      temp_c = temperature;
      en = 1'b1;
      #1000;
      $display("case %0d freq_hz %.9e", index, freq_hz);
      $display("case %0d swing_v %.9e", index, dut.state[1]);
      $display("case %0d gate_v %.9e", index, dut.gate_mean);
      if (count_ns > 0.0) begin
        div4_edges = 0;
        #(count_ns * 1000.0);
        $display("case %0d div4_edges %0d", index, div4_edges);
      end
      index = index + 1;
    end
    $fclose(fd);
    $finish;
  end

endmodule
