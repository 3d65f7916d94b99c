`timescale 1ps/1fs
// PLL loop filter with the force switch that VTSEL closes, in real numbers
module zt_loop_filter #(
  // a 2.44 GHz charge-pump PLL's filter, a few hundred kHz of loop bandwidth with its zero at
  // 160 kHz, and a 1 kohm force switch
  parameter real R_SWITCH = 1.0e3,
  parameter real R_ZERO = 10.0e3,
  parameter real C_ZERO = 100.0e-12,
  parameter real C_SHUNT = 10.0e-12,
  parameter real V_LOW = 0.3,
  parameter real V_HIGH = 1.5,
  parameter real STEP = 1.0e-9,
  parameter int PASS_EVERY = 100,
  parameter real PASS_RESOLUTION = 0.1e-3
) (
  input  logic [1:0] vtsel,
  output real        vtune
);

  // VTUNE node (C_SHUNT) and the integrating capacitor behind R_ZERO
  real v_node;
  real v_zero;
  real v_start;
  real g_switch, v_force;
  real a11, a12, a22, b1, b2, det;
  int steps = 0;

  initial begin
    if (!$value$plusargs("vtune_start=%f", v_start))
      v_start = 0.9;
    v_node = v_start;
    v_zero = v_start;
    vtune = v_start;
  end

  // Backward Euler on the two nodes, so the 9 ns pole of the switch and C_SHUNT stays stable
  // at any step. An open switch leaves the filter holding its charge, as it would with the
  // charge pump idle.
  // The model solves its oscillation again on every change of VTUNE, so the node is passed on
  // only every PASS_EVERY steps and once it has moved by PASS_RESOLUTION.
  always begin
    #(STEP * 1.0e12);
    steps++;
    case (vtsel)
      2'b01: begin g_switch = 1.0 / R_SWITCH; v_force = V_LOW; end
      2'b10: begin g_switch = 1.0 / R_SWITCH; v_force = V_HIGH; end
      default: begin g_switch = 0.0; v_force = 0.0; end
    endcase

    a11 = C_SHUNT / STEP + g_switch + 1.0 / R_ZERO;
    a12 = -1.0 / R_ZERO;
    a22 = C_ZERO / STEP + 1.0 / R_ZERO;
    b1 = C_SHUNT / STEP * v_node + g_switch * v_force;
    b2 = C_ZERO / STEP * v_zero;
    det = a11 * a22 - a12 * a12;
    v_node = (b1 * a22 - a12 * b2) / det;
    v_zero = (a11 * b2 - a12 * b1) / det;

    if (steps % PASS_EVERY == 0 && (v_node - vtune > PASS_RESOLUTION || vtune - v_node > PASS_RESOLUTION))
      vtune = v_node;
  end

endmodule
