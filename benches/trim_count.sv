// zt_trim with a 64-cycle window and a short settling wait, for d_cosim on the transistor DIV4
`timescale 1ps / 1ps

module trim_count (
  input  logic CLK_REF,
  input  logic DIV4,
  output logic WINDOW
);
  localparam int READ_WAIT = 4;

  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [3:0] band;
  logic [1:0] vtsel;
  logic done;
  logic fail;

  // The first window opens 4 reference cycles after start, once the oscillator has settled,
  // instead of after the loop filter's wait, which the transistor run does not need.
  zt_trim #(.WINDOW(64), .VTSEL_SETTLE(4), .READ_WAIT(READ_WAIT)) dut (
    .CLK_REF(CLK_REF), .RST_N(rst_n), .START(start), .DIV4(DIV4),
    .BAND(band), .DONE(done), .FAIL(fail), .VTSEL(vtsel)
  );

  // reset for two reference cycles, then start
  int cycles = 0;
  always @(posedge CLK_REF) begin
    cycles <= cycles + 1;
    rst_n <= cycles >= 2;
    start <= cycles >= 3;
  end

  assign WINDOW = dut.gate;

  // zt_trim takes the count READ_WAIT cycles after the window shuts; print what it took
  logic gate_last = 1'b0;
  int since_shut = -1;
  always @(posedge CLK_REF) begin
    gate_last <= dut.gate;
    if (since_shut < 0 && gate_last && !dut.gate)
      since_shut <= 1;
    else if (since_shut > 0)
      since_shut <= since_shut + 1;
    if (since_shut == READ_WAIT + 1)
      $display("trim_count count = %0d", dut.count_read);
  end
endmodule
