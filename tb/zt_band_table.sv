`timescale 1ps/1fs
// DIV4 from a table of band frequencies at VTUNE 0.3 and 1.5 V, with the model's ports
module zt_band_table (
  input  real        vtune,
  input  logic [3:0] band,
  input  real        vdd,
  input  real        temp_c,
  input  logic       en,
  output real        freq_hz,
  output logic       div4
);

  real low_vtune_mhz [16];
  real high_vtune_mhz [16];

  // table file: lines of code, MHz at 0.3 V and MHz at 1.5 V; # starts a comment
  initial begin
    string path, line;
    int file, code, fields, rows;
    real low, high;

    if (!$value$plusargs("band_table=%s", path))
      $fatal(1, "zt_band_table: no +band_table=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "zt_band_table: cannot open %0s", path);
    rows = 0;
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      fields = $sscanf(line, "%d %f %f", code, low, high);
      if (fields != 3 || code < 0 || code > 15 || low <= 0.0 || high <= 0.0)
        $fatal(1, "zt_band_table: %0s: unreadable line: %0s", path, line);
      low_vtune_mhz[code] = low;
      high_vtune_mhz[code] = high;
      rows++;
    end
    $fclose(file);
    if (rows != 16)
      $fatal(1, "zt_band_table: %0s has %0d rows, not 16", path, rows);
  end

  // straight line between the two tuning ends
  always @* begin
    if (!en || $isunknown(band))
      freq_hz = 0.0;
    else
      freq_hz = 1.0e6 * (low_vtune_mhz[band] + (high_vtune_mhz[band] - low_vtune_mhz[band]) * (vtune - 0.3) / 1.2);
  end

  // LO/4, one half period of which is two LO periods
  initial div4 = 1'b0;

  always begin
    if (freq_hz > 0.0)
      #(2.0e12 / freq_hz) div4 = ~div4;
    else
      @(en or band);
  end

endmodule
