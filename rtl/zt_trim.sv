// Band trim of zantank at production test, begun by a rising edge of START. The frequency rises
// with VTUNE, so an MSB-first binary search over BAND runs with VTUNE held at 1.5 V and keeps
// each trial code whose DIV4 count reads at least the high guard. With VTUNE held at 0.3 V the
// chosen code must then read at most the low guard, and no less than the dead-DIV4 floor. DONE
// rises at the end with BAND holding the code, FAIL set if either edge missed, and VTUNE released.
module zt_trim #(
  parameter int WINDOW = 256,
  parameter int REF_MHZ = 32,
  parameter int HIGH_GUARD_MHZ = 2536,
  parameter int LOW_GUARD_MHZ = 2348,
  parameter int FLOOR_MHZ = 2000,
  parameter int CODE_SETTLE = 16,
  // A VTSEL step kicks the varactor gates by about 0.2 V through the varactors, and they return
  // to VB through 1 Mohm and the bias chain with about 15 us. 36 us leaves a tenth of the kick,
  // and it is the longest wait that keeps a trim of six windows within 4000 cycles.
  parameter int VTSEL_SETTLE = 1152,
  parameter int READ_WAIT = 4
) (
  input  logic       CLK_REF,
  input  logic       RST_N,
  input  logic       START,
  input  logic       DIV4,
  output logic [3:0] BAND,
  output logic       DONE,
  output logic       FAIL,
  output logic [1:0] VTSEL
);

  // count scale
  // The counter sees LO/16 for WINDOW reference cycles, so it reads MHz * WINDOW / (16 * REF_MHZ)
  // (MHz / 2 at 256 cycles). The high guard and the floor round up and the low guard down.
  localparam int SCALE = 16 * REF_MHZ;
  localparam int HIGH_COUNT = (HIGH_GUARD_MHZ * WINDOW + SCALE - 1) / SCALE;
  localparam int LOW_COUNT = LOW_GUARD_MHZ * WINDOW / SCALE;
  localparam int FLOOR_COUNT = (FLOOR_MHZ * WINDOW + SCALE - 1) / SCALE;
  localparam int COUNT_BITS = $clog2(6 * WINDOW) + 1;
  localparam int LONGEST_WAIT = WINDOW > VTSEL_SETTLE ? WINDOW : VTSEL_SETTLE;
  localparam int TIMER_BITS = $clog2(LONGEST_WAIT);

  localparam logic [1:0] VTUNE_RELEASE = 2'b00;
  localparam logic [1:0] VTUNE_LOW = 2'b01;
  localparam logic [1:0] VTUNE_HIGH = 2'b10;

  typedef enum logic [2:0] {IDLE, SETTLE, OPEN, HOLD, DECIDE} state_t;
  typedef enum logic [1:0] {SEARCH, CODE_ZERO, CHECK_LOW} phase_t;

  state_t state;
  phase_t phase;
  logic [TIMER_BITS-1:0] timer;
  logic [1:0] bit_index;
  logic [3:0] code;
  logic start_last;
  logic top_missed;
  logic gate;
  logic clear;
  logic [COUNT_BITS-1:0] count_read;

  logic [1:0] gate_sync;
  logic [1:0] prescale;
  logic [COUNT_BITS-1:0] count;

  // DIV4 side
  // The prescaler is a two-stage Johnson counter (00, 01, 11, 10), so each flop sees at most
  // one inverter and one gate ahead of it. A binary count plus one missed setup at 750 MHz in
  // the slow corner.
  always_ff @(posedge DIV4) begin
    gate_sync <= {gate_sync[0], gate};
    prescale <= gate_sync[1] ? {prescale[0], ~prescale[1]} : 2'd0;
  end

  // The counter runs on prescale[1], so only the prescaler sees DIV4. Its clear comes from the
  // reference side and is only asserted or released while the gate is shut and the prescaler
  // is held at zero, so it never meets a clock edge. It saturates so that a runaway clock can
  // never wrap back into the guards.
  always_ff @(posedge prescale[1] or posedge clear) begin
    if (clear)
      count <= '0;
    else if (!(&count))
      count <= count + 1'b1;
  end

  // search decisions
  logic accept;
  logic [3:0] kept;

  assign accept = count_read >= COUNT_BITS'(HIGH_COUNT);
  assign kept = accept ? BAND : code;

  // sequencer
  // count_read takes the counter's bus with no synchroniser. The counter's clock stopped at
  // least READ_WAIT reference cycles earlier, so the bus is still, and the path is not timed.
  always_ff @(posedge CLK_REF) begin
    if (!RST_N) begin
      state <= IDLE;
      phase <= SEARCH;
      timer <= '0;
      bit_index <= '0;
      code <= '0;
      start_last <= 1'b0;
      top_missed <= 1'b0;
      gate <= 1'b0;
      clear <= 1'b1;
      count_read <= '0;
      BAND <= '0;
      DONE <= 1'b0;
      FAIL <= 1'b0;
      VTSEL <= VTUNE_RELEASE;
    end else begin
      start_last <= START;

      case (state)
        IDLE:
          if (START && !start_last) begin
            phase <= SEARCH;
            bit_index <= 2'd3;
            code <= '0;
            top_missed <= 1'b0;
            BAND <= 4'b1000;
            VTSEL <= VTUNE_HIGH;
            DONE <= 1'b0;
            FAIL <= 1'b0;
            timer <= TIMER_BITS'(VTSEL_SETTLE - 1);
            state <= SETTLE;
          end

        SETTLE: begin
          if (timer == 1)
            clear <= 1'b0;
          if (timer == 0) begin
            gate <= 1'b1;
            timer <= TIMER_BITS'(WINDOW - 1);
            state <= OPEN;
          end else
            timer <= timer - 1'b1;
        end

        OPEN:
          if (timer == 0) begin
            gate <= 1'b0;
            timer <= TIMER_BITS'(READ_WAIT - 1);
            state <= HOLD;
          end else
            timer <= timer - 1'b1;

        HOLD:
          if (timer == 0) begin
            count_read <= count;
            state <= DECIDE;
          end else
            timer <= timer - 1'b1;

        DECIDE: begin
          clear <= 1'b1;
          state <= SETTLE;
          timer <= TIMER_BITS'(CODE_SETTLE - 1);

          case (phase)
            SEARCH: begin
              code <= kept;
              if (bit_index != 0) begin
                bit_index <= bit_index - 1'b1;
                BAND <= kept | 4'(1 << (bit_index - 1'b1));
              end else if (kept == 0) begin
                // code 0 is never a trial, so it is read before the 0.3 V window
                phase <= CODE_ZERO;
                BAND <= '0;
              end else begin
                phase <= CHECK_LOW;
                BAND <= kept;
                VTSEL <= VTUNE_LOW;
                timer <= TIMER_BITS'(VTSEL_SETTLE - 1);
              end
            end

            CODE_ZERO: begin
              top_missed <= !accept;
              phase <= CHECK_LOW;
              VTSEL <= VTUNE_LOW;
              timer <= TIMER_BITS'(VTSEL_SETTLE - 1);
            end

            default: begin
              FAIL <= top_missed || count_read > COUNT_BITS'(LOW_COUNT) || count_read < COUNT_BITS'(FLOOR_COUNT);
              DONE <= 1'b1;
              VTSEL <= VTUNE_RELEASE;
              state <= IDLE;
            end
          endcase
        end

        default:
          state <= IDLE;
      endcase
    end
  end

endmodule
