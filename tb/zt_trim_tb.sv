`timescale 1ps/1fs
// Self-checking testbench of zt_trim on a VCO (the model, or a band table) behind a loop filter
module zt_trim_tb;

  parameter int WINDOW = 256;

  localparam int CODE_SETTLE = 16;
  localparam int VTSEL_SETTLE = 1152;
  localparam int CYCLE_LIMIT = 4000;
  // the datasheet's settling of the loop filter before a window
  localparam real VTUNE_MARGIN = 3.0e-3;
  localparam int GIVE_UP = 2 * CYCLE_LIMIT;

  logic clk_ref = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic en = 1'b0;
  logic div4;
  logic [3:0] band;
  logic done, fail;
  logic [1:0] vtsel;

  real vtune, vtune_filter, vtune_forced;
  real freq_hz;
  real vdd = 1.8;
  real temp_c = 27.0;
  logic sweep = 1'b0;
  logic [3:0] sweep_band = '0;

  // reference clock, optionally off by some ppm
  real ref_ppm = 0.0;
  real ref_period_ps = 31250.0;

  initial begin
    if (!$value$plusargs("ref_ppm=%f", ref_ppm))
      ref_ppm = 0.0;
    ref_period_ps = 31250.0 / (1.0 + 1.0e-6 * ref_ppm);
    if (!$value$plusargs("vdd=%f", vdd))
      vdd = 1.8;
    if (!$value$plusargs("temp_c=%f", temp_c))
      temp_c = 27.0;
  end

  always #(ref_period_ps / 2.0) clk_ref = ~clk_ref;

  // design and its surroundings
  zt_trim #(.WINDOW(WINDOW)) dut (
    .CLK_REF(clk_ref), .RST_N(rst_n), .START(start), .DIV4(div4),
    .BAND(band), .DONE(done), .FAIL(fail), .VTSEL(vtsel)
  );

  zt_loop_filter filter (.vtsel(vtsel), .vtune(vtune_filter));

  assign vtune = sweep ? vtune_forced : vtune_filter;

`ifdef ZT_MODEL
  zt_vco_model vco (
`else
  zt_band_table vco (
`endif
    .vtune(vtune), .band(sweep ? sweep_band : band), .vdd(vdd), .temp_c(temp_c), .en(en),
    .freq_hz(freq_hz), .div4(div4)
  );

  // checks
  int failures = 0;
  int cycle = 0;
  int band_changed = 0;
  int vtsel_changed = 0;
  logic [3:0] band_last;
  logic [1:0] vtsel_last;
  logic gate_last = 1'b0;
  logic running = 1'b0;
  int window_opened;
  real window_freq_hz;
  logic window_live;
  int windows = 0;
  logic [1:0] window_vtsel [$];
  real gate_residual = 0.0;

  // Port by port: on a concatenation, $isunknown in Icarus 13 was seen to return 1 with every
  // part of it known.
  function automatic logic unknown_output();
    return $isunknown(band) || $isunknown(done) || $isunknown(fail) || $isunknown(vtsel);
  endfunction

  function automatic real forced(input logic [1:0] select);
    return select == 2'b01 ? filter.V_LOW : filter.V_HIGH;
  endfunction

  task automatic fault(input string text);
    failures++;
    $display("FAILED at reference cycle %0d: %0s", cycle, text);
  endtask

  always @(posedge clk_ref) begin
    cycle <= cycle + 1;

    if (rst_n && unknown_output())
      fault($sformatf("unknown output BAND %b DONE %b FAIL %b VTSEL %b", band, done, fail, vtsel));

    if (band !== band_last)
      band_changed <= cycle;
    if (vtsel !== vtsel_last)
      vtsel_changed <= cycle;
    band_last <= band;
    vtsel_last <= vtsel;

    if (rst_n && vtsel === 2'b11)
      fault("VTSEL is 11, which the PLL does not know");

    // windows: wait after each change, right tuning side, count against the source's frequency
    gate_last <= dut.gate;
    if (dut.gate && !gate_last) begin
      windows++;
      if (cycle - band_changed < CODE_SETTLE)
        fault($sformatf("window opened %0d cycles after a band change", cycle - band_changed));
      if (cycle - vtsel_changed < VTSEL_SETTLE)
        fault($sformatf("window opened %0d cycles after a VTSEL change", cycle - vtsel_changed));
      if (vtsel !== 2'b01 && vtsel !== 2'b10)
        fault($sformatf("window opened with VTSEL %b", vtsel));
      else if (vtune > forced(vtsel) + VTUNE_MARGIN || vtune < forced(vtsel) - VTUNE_MARGIN)
        fault($sformatf("window opened with VTUNE at %.4f V for VTSEL %b", vtune, vtsel));
`ifdef ZT_MODEL
      $display("window %0d at BAND %0d VTSEL %b: gates %.2f mV from VB, %.3f MHz", windows, band, vtsel,
               1.0e3 * vco.gate_offset, freq_hz / 1.0e6);
      if (vco.gate_offset > gate_residual || -vco.gate_offset > gate_residual)
        gate_residual = vco.gate_offset < 0.0 ? -vco.gate_offset : vco.gate_offset;
`endif
      window_vtsel.push_back(vtsel);
      window_opened <= cycle;
      window_live <= en;
    end
    if (dut.gate && cycle - window_opened == 8)
      window_freq_hz <= freq_hz;
    if (dut.gate)
      window_live <= window_live && en;
    if (!dut.gate && gate_last && cycle - window_opened != WINDOW)
      fault($sformatf("window %0d cycles long", cycle - window_opened));
  end

  // The count settles three DIV4 cycles after the gate shuts, long before the design reads it
  // four reference cycles later.
  always @(negedge dut.gate) if (running) begin
    real expected;
    repeat (3) @(posedge clk_ref);
    expected = window_freq_hz / 16.0 * WINDOW * ref_period_ps * 1.0e-12;
    if (window_live && (dut.count < expected - 1.0 || dut.count > expected + 1.0))
      fault($sformatf("window at BAND %0d VTSEL %b counted %0d, expected %.1f", band, vtsel, dut.count, expected));
    if (!window_live && dut.count > expected + 1.0)
      fault($sformatf("window with a stopped DIV4 counted %0d, above %.1f", dut.count, expected));
  end

  // a DIV4 that stops in the last window only
  string die;

  initial begin
    if (!$value$plusargs("die=%s", die))
      die = "never";
    if (die != "never" && die != "before_last" && die != "in_last")
      $fatal(1, "zt_trim_tb: +die=%0s is none of never, before_last, in_last", die);
    if (die != "never") begin
      wait (vtsel === 2'b01);
      if (die == "in_last") begin
        @(posedge dut.gate);
        repeat (WINDOW / 2) @(posedge clk_ref);
      end
      en = 1'b0;
    end
  end

  // sweeps of the source's frequency, for the mirror and for coverage
  task automatic print_tuning(input int code, input int points);
    sweep = 1'b1;
    sweep_band = 4'(code);
    vtune_forced = 0.3;
    #1 en = 1'b1;
    for (int point = 0; point < points; point++) begin
      vtune_forced = 0.3 + 1.2 * point / (points - 1);
      #1000;
      $display("tuning %0d %.4f %.4f", code, vtune_forced, freq_hz / 1.0e6);
    end
    sweep = 1'b0;
  endtask

  task automatic print_table;
    real low, high;
    sweep = 1'b1;
    vtune_forced = 0.3;
    #1 en = 1'b1;
    for (int code = 0; code < 16; code++) begin
      sweep_band = 4'(code);
      vtune_forced = 0.3;
      #1000;
      low = freq_hz;
      vtune_forced = 1.5;
      #1000;
      high = freq_hz;
      $display("table %0d %.4f %.4f", code, low / 1.0e6, high / 1.0e6);
    end
    sweep = 1'b0;
  endtask

  // one trim
  int expect_code, expect_fail, ref_cycles, tuning_code;

  initial begin
    if ($test$plusargs("sweep") || $value$plusargs("tuning=%d", tuning_code)) begin
      if ($test$plusargs("sweep"))
        print_table;
      else
        print_tuning(tuning_code, 25);
      $display("finished");
      $finish;
    end
    if (!$value$plusargs("expect_code=%d", expect_code) || !$value$plusargs("expect_fail=%d", expect_fail))
      $fatal(1, "zt_trim_tb: +expect_code and +expect_fail are needed");

    // The model stops on an unknown band, so the oscillator is enabled once reset has set it.
    repeat (4) @(posedge clk_ref);
    rst_n <= 1'b1;
    en = 1'b1;
    repeat (8) @(posedge clk_ref);
    if (done !== 1'b0 || vtsel !== 2'b00)
      fault("DONE or VTSEL not at rest after reset");

    start <= 1'b1;
    ref_cycles = 0;
    running = 1'b1;
    do begin
      @(posedge clk_ref);
      ref_cycles++;
    end while (done !== 1'b1 && ref_cycles < GIVE_UP);
    @(negedge clk_ref);

    if (done !== 1'b1)
      fault($sformatf("DONE not raised within %0d reference cycles", GIVE_UP));
    if (ref_cycles > CYCLE_LIMIT)
      fault($sformatf("trim took %0d reference cycles", ref_cycles));
    if (band !== 4'(expect_code))
      fault($sformatf("BAND %0d, expected %0d", band, expect_code));
    if (fail !== expect_fail[0])
      fault($sformatf("FAIL %b, expected %0d", fail, expect_fail));
    if (vtsel !== 2'b00)
      fault($sformatf("VTSEL %b after DONE, expected 00", vtsel));

    // every search window at 1.5 V, where the codes are fastest, and the last one at 0.3 V
    if (window_vtsel.size() < 2 || window_vtsel[$] !== 2'b01)
      fault("the last window was not at VTUNE 0.3 V");
    for (int index = 0; index + 1 < window_vtsel.size(); index++)
      if (window_vtsel[index] !== 2'b10)
        fault($sformatf("search window %0d at VTSEL %b, not 10", index, window_vtsel[index]));

    // START still high: nothing may restart
    repeat (VTSEL_SETTLE + WINDOW) @(posedge clk_ref);
    if (done !== 1'b1 || vtsel !== 2'b00 || dut.gate !== 1'b0)
      fault("the design moved again after DONE with START held");
    start <= 1'b0;

    $display("code = %0d", band);
    $display("fail = %0d", fail);
    $display("ref_cycles = %0d", ref_cycles);
    $display("windows = %0d", windows);
`ifdef ZT_MODEL
    $display("gate_residual_mv = %.2f", 1.0e3 * gate_residual);
`endif
    $display("failures = %0d", failures);
    $display("finished");
    $finish;
  end

endmodule
