`timescale 1ps/1fs
// Reset test of zt_trim: every input unknown before and during reset, then no unknown output
module zt_trim_reset_tb;

  parameter int WINDOW = 256;

  localparam real REF_HALF_PS = 15625.0;
  localparam int GIVE_UP = 8000;

  logic clk_ref;
  logic rst_n;
  logic start;
  logic inputs_known = 1'b0;
  logic clock_on = 1'b0;
  logic en = 1'b1;
  logic div4_source;
  logic [3:0] band;
  logic done, fail;
  logic [1:0] vtsel;
  real vtune, freq_hz;
  real vdd = 1.8;
  real temp_c = 27.0;

  zt_trim #(.WINDOW(WINDOW)) dut (
    .CLK_REF(clk_ref), .RST_N(rst_n), .START(start), .DIV4(inputs_known ? div4_source : 1'bx),
    .BAND(band), .DONE(done), .FAIL(fail), .VTSEL(vtsel)
  );

  zt_loop_filter filter (.vtsel(vtsel), .vtune(vtune));

  zt_band_table vco (
    .vtune(vtune), .band(band), .vdd(vdd), .temp_c(temp_c), .en(en), .freq_hz(freq_hz), .div4(div4_source)
  );

  always #(REF_HALF_PS) if (clock_on) clk_ref = ~clk_ref;

  // Port by port: on a concatenation, $isunknown in Icarus 13 was seen to return 1 with every
  // part of it known.
  function automatic logic unknown_output();
    return $isunknown(band) || $isunknown(done) || $isunknown(fail) || $isunknown(vtsel);
  endfunction

  // every output, mid-cycle, from the end of reset on
  int unknowns = 0;
  int failures = 0;
  logic watching = 1'b0;

  always @(negedge clk_ref) begin
    if (watching && unknown_output()) begin
      unknowns++;
      if (unknowns <= 10)
        $display("UNKNOWN at %0t: BAND %b DONE %b FAIL %b VTSEL %b", $time, band, done, fail, vtsel);
    end
  end

  task automatic fault(input string text);
    failures++;
    $display("FAILED at %0t: %0s", $time, text);
  endtask

  task automatic reset_with_unknown_inputs(input int cycles);
    watching = 1'b0;
    inputs_known = 1'b0;
    start = 1'bx;
    rst_n = 1'b0;
    repeat (cycles) @(posedge clk_ref);
    @(negedge clk_ref);
    rst_n = 1'b1;
    start = 1'b0;
    inputs_known = 1'b1;
    watching = 1'b1;
    if (band !== 4'd0 || done !== 1'b0 || fail !== 1'b0 || vtsel !== 2'b00)
      fault($sformatf("outputs after reset BAND %b DONE %b FAIL %b VTSEL %b, not 0", band, done, fail, vtsel));
  endtask

  task automatic trim(input int expect_code, input int expect_fail);
    int cycles = 0;
    @(negedge clk_ref);
    start = 1'b1;
    do begin
      @(negedge clk_ref);
      cycles++;
    end while (done !== 1'b1 && cycles < GIVE_UP);
    start = 1'b0;
    if (done !== 1'b1)
      fault($sformatf("no DONE within %0d reference cycles", GIVE_UP));
    else if (band !== 4'(expect_code) || fail !== expect_fail[0])
      fault($sformatf("BAND %0d FAIL %b, expected %0d and %0d", band, fail, expect_code, expect_fail));
  endtask

  int expect_code, expect_fail;

  initial begin
    if (!$value$plusargs("expect_code=%d", expect_code) || !$value$plusargs("expect_fail=%d", expect_fail))
      $fatal(1, "zt_trim_reset_tb: +expect_code and +expect_fail are needed");

    // power-up: no clock, every input unknown
    clk_ref = 1'bx;
    rst_n = 1'bx;
    start = 1'bx;
    #200000;

    // reset with the clock running and START and DIV4 still unknown
    clk_ref = 1'b0;
    clock_on = 1'b1;
    reset_with_unknown_inputs(8);
    repeat (20) @(posedge clk_ref);
    trim(expect_code, expect_fail);

    // reset again in the middle of a trim, in the search's third window
    @(negedge clk_ref);
    start = 1'b1;
    repeat (1800) @(negedge clk_ref);
    reset_with_unknown_inputs(4);
    repeat (20) @(posedge clk_ref);
    trim(expect_code, expect_fail);
    repeat (20) @(posedge clk_ref);

    $display("reset_unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $display("finished");
    $finish;
  end

endmodule
