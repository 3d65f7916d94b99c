`timescale 1ps/1fs

// Real-number model of the zantank VCO: the LO frequency against VTUNE, band code, supply and
// temperature, and DIV4 as a clock at a quarter of it. The frequency is where the tank's total
// susceptance is zero, with the inductor, the fixed part, the on bits, the varactors averaged
// over their gates' swing and the pair averaged over the swing. The swing itself, its common mode
// and its harmonics come from a harmonic balance of the quasi-static pair against the tank, so the
// harmonics' shift is part of both averages. Each varactor hangs from a tank node through its
// coupling capacitor, with its gate biased at VB from the supply and its well on VTUNE. The gates
// sit at VB, or with +zt_gate_recovery they keep their charge when VTUNE or the band moves and
// return to VB through their bias resistance.
module zt_vco_model (
  input  real        vtune,    // V
  input  logic [3:0] band,
  input  real        vdd,      // V
  input  real        temp_c,   // C
  input  logic       en,
  output real        freq_hz,  // LO frequency, 0 when en is low
  output logic       div4      // LO/4 as a clock, what DIV4 of the macro gives
);

  localparam real PI = 3.14159265358979;

  // table sizes
  localparam int MAX_U = 256;
  localparam int MAX_F = 64;
  localparam int MAX_X = 64;
  localparam int MAX_CM = 16;
  localparam int MAX_H = 3;
  localparam int MAX_T = 128;

  // balance: samples per period and unknowns
  localparam int N = 64;
  localparam int MAX_UNKNOWNS = 4 + 4 * MAX_H;

  // scalar parameters
  localparam int SCALARS = 30;
  string scalar_name [0:SCALARS-1];
  real   scalar_value [0:SCALARS-1];
  bit    scalar_seen [0:SCALARS-1];

  real vdd_ref, temp_ref, cap_per_volt, cap_per_kelvin;
  real inductance, inductor_resistance;
  real cap_bit [0:3];
  real res_bit [0:3];
  real cm_cap_bit [0:3];
  bit  cap_bit_seen [0:3];
  bit  res_bit_seen [0:3];
  bit  cm_cap_bit_seen [0:3];
  real start_amplitude, start_cm, vtune_cap, pair_extra_cond, pair_extra_cap;
  real coupling_cap, gate_bias_ratio, gate_resistance;
  integer harmonics;
  real u_first, u_step;
  integer u_points;
  real f_first, f_step;
  integer f_points;
  real x_first, x_step, cm_first, cm_step;
  integer x_points, cm_points;
  real tail_first, tail_step;
  integer tail_points;

  // tables
  real varactor_cap [0:MAX_U-1];
  real varactor_res [0:MAX_U-1];
  real varactor_charge [0:MAX_U-1];
  real fixed_cap [0:MAX_F-1];
  real fixed_cond [0:MAX_F-1];
  real cm_cap [0:MAX_F-1];
  real cm_cond [0:MAX_F-1];
  real pair_cm_cap [0:MAX_F-1];
  real pair_cm_cond [0:MAX_F-1];
  real pair_current [0:MAX_CM-1][0:MAX_X-1];
  real pair_cap_self [0:MAX_CM-1][0:MAX_X-1];
  real pair_cap_cross [0:MAX_CM-1][0:MAX_X-1];
  real pair_tail_volt [0:MAX_CM-1][0:MAX_X-1];
  real pair_tail_gain [0:MAX_CM-1][0:MAX_X-1];
  real tail_current [0:MAX_T-1];
  bit  varactor_cap_seen [0:MAX_U-1];
  bit  varactor_res_seen [0:MAX_U-1];
  bit  fixed_cap_seen [0:MAX_F-1];
  bit  fixed_cond_seen [0:MAX_F-1];
  bit  cm_cap_seen [0:MAX_F-1];
  bit  cm_cond_seen [0:MAX_F-1];
  bit  pair_cm_cap_seen [0:MAX_F-1];
  bit  pair_cm_cond_seen [0:MAX_F-1];
  bit  pair_current_seen [0:MAX_CM-1][0:MAX_X-1];
  bit  pair_cap_self_seen [0:MAX_CM-1][0:MAX_X-1];
  bit  pair_cap_cross_seen [0:MAX_CM-1][0:MAX_X-1];
  bit  pair_tail_volt_seen [0:MAX_CM-1][0:MAX_X-1];
  bit  pair_tail_gain_seen [0:MAX_CM-1][0:MAX_X-1];
  bit  tail_current_seen [0:MAX_T-1];

  // sample tables
  real cos_table [0:2*MAX_H+1][0:N-1];
  real sin_table [0:2*MAX_H+1][0:N-1];

  // balance state, kept between solves
  real state [0:MAX_UNKNOWNS-1];
  real jacobian [0:MAX_UNKNOWNS-1][0:MAX_UNKNOWNS-1];
  real gate_p [0:N-1];
  real gate_n [0:N-1];
  real well [0:N-1];
  real gate_charge, well_charge;
  bit  solved, jacobian_valid;
  logic [3:0] solved_band;
  integer unknowns;

  // last evaluation
  real residual [0:MAX_UNKNOWNS-1];
  bit  off_table;
  real cap_var_eff, res_var_eff, gate_mean;

  // gates' recovery: with gates_held the next solve keeps gate_charge, and gate_cap is the charge
  // per volt of the gates' mean with VTUNE's mean held
  bit  recovery, gates_held;
  real gate_cap, gate_time, gate_offset;
  logic recovery_tick = 1'b0;

  bit loaded;

  // ---------------------------------------------------------------- parameter file

  task automatic name_scalars;
    scalar_name[0] = "vdd_ref";            scalar_name[1] = "temp_ref";
    scalar_name[2] = "cap_per_volt";       scalar_name[3] = "cap_per_kelvin";
    scalar_name[4] = "inductance";         scalar_name[5] = "inductor_resistance";
    scalar_name[6] = "start_amplitude";    scalar_name[7] = "start_cm";
    scalar_name[8] = "harmonics";
    scalar_name[9] = "varactor_u_first";   scalar_name[10] = "varactor_u_step";
    scalar_name[11] = "varactor_points";
    scalar_name[12] = "freq_first";        scalar_name[13] = "freq_step";
    scalar_name[14] = "freq_points";
    scalar_name[15] = "pair_x_first";      scalar_name[16] = "pair_x_step";
    scalar_name[17] = "pair_x_points";
    scalar_name[18] = "pair_cm_first";     scalar_name[19] = "pair_cm_step";
    scalar_name[20] = "pair_cm_points";
    scalar_name[21] = "vtune_cap";
    scalar_name[22] = "pair_extra_cond";   scalar_name[23] = "pair_extra_cap";
    scalar_name[24] = "tail_volt_first";   scalar_name[25] = "tail_volt_step";
    scalar_name[26] = "tail_points";
    scalar_name[27] = "coupling_cap";      scalar_name[28] = "gate_bias_ratio";
    scalar_name[29] = "gate_resistance";
  endtask

  // Icarus orders strings wrongly with < and >, so digits are found by equality.
  function automatic bit is_digit(input string letter);
    string digits;
    integer k;
    digits = "0123456789";
    for (k = 0; k < 10; k = k + 1)
      if (letter == digits.substr(k, k)) return 1;
    return 0;
  endfunction

  // name_i or name_i_j: the base name and up to two trailing indices
  task automatic split_name(input string name, output string base, output integer first, output integer second,
                            output integer count);
    integer cut, position;
    string text, letter;
    count = 0;
    first = -1;
    second = -1;
    base = name;
    position = name.len() - 1;
    while (count < 2 && position > 0) begin
      cut = position;
      letter = name.substr(cut, cut);
      while (cut > 0 && is_digit(letter)) begin
        cut = cut - 1;
        letter = name.substr(cut, cut);
      end
      if (cut == position || cut < 1 || letter != "_") break;
      text = name.substr(cut + 1, position);
      second = first;
      first = text.atoi();
      count = count + 1;
      base = name.substr(0, cut - 1);
      position = cut - 1;
    end
  endtask

  task automatic store(input string name, input real value, input integer line_number);
    string base;
    integer first, second, count, index;
    bit known, twice;
    known = 0;
    twice = 0;

    for (index = 0; index < SCALARS; index = index + 1)
      if (name == scalar_name[index]) begin
        twice = scalar_seen[index];
        scalar_value[index] = value;
        scalar_seen[index] = 1;
        known = 1;
      end

    for (index = 0; index < 4; index = index + 1) begin
      if (name == $sformatf("cap_bit%0d", index)) begin
        twice = cap_bit_seen[index]; cap_bit[index] = value; cap_bit_seen[index] = 1; known = 1;
      end
      if (name == $sformatf("res_bit%0d", index)) begin
        twice = res_bit_seen[index]; res_bit[index] = value; res_bit_seen[index] = 1; known = 1;
      end
      if (name == $sformatf("cm_cap_bit%0d", index)) begin
        twice = cm_cap_bit_seen[index]; cm_cap_bit[index] = value; cm_cap_bit_seen[index] = 1; known = 1;
      end
    end

    if (!known) begin
      split_name(name, base, first, second, count);
      if (count == 1 && first >= 0 && first < MAX_U && (base == "varactor_cap" || base == "varactor_res")) begin
        known = 1;
        if (base == "varactor_cap") begin
          twice = varactor_cap_seen[first]; varactor_cap[first] = value; varactor_cap_seen[first] = 1;
        end else begin
          twice = varactor_res_seen[first]; varactor_res[first] = value; varactor_res_seen[first] = 1;
        end
      end else if (count == 1 && first >= 0 && first < MAX_T && base == "tail_current") begin
        known = 1;
        twice = tail_current_seen[first]; tail_current[first] = value; tail_current_seen[first] = 1;
      end else if (count == 1 && first >= 0 && first < MAX_F) begin
        known = 1;
        if (base == "fixed_cap") begin
          twice = fixed_cap_seen[first]; fixed_cap[first] = value; fixed_cap_seen[first] = 1;
        end else if (base == "fixed_cond") begin
          twice = fixed_cond_seen[first]; fixed_cond[first] = value; fixed_cond_seen[first] = 1;
        end else if (base == "cm_cap") begin
          twice = cm_cap_seen[first]; cm_cap[first] = value; cm_cap_seen[first] = 1;
        end else if (base == "cm_cond") begin
          twice = cm_cond_seen[first]; cm_cond[first] = value; cm_cond_seen[first] = 1;
        end else if (base == "pair_cm_cap") begin
          twice = pair_cm_cap_seen[first]; pair_cm_cap[first] = value; pair_cm_cap_seen[first] = 1;
        end else if (base == "pair_cm_cond") begin
          twice = pair_cm_cond_seen[first]; pair_cm_cond[first] = value; pair_cm_cond_seen[first] = 1;
        end else
          known = 0;
      end else if (count == 2 && first >= 0 && first < MAX_CM && second >= 0 && second < MAX_X) begin
        known = 1;
        if (base == "pair_current") begin
          twice = pair_current_seen[first][second];
          pair_current[first][second] = value;
          pair_current_seen[first][second] = 1;
        end else if (base == "pair_cap_self") begin
          twice = pair_cap_self_seen[first][second];
          pair_cap_self[first][second] = value;
          pair_cap_self_seen[first][second] = 1;
        end else if (base == "pair_cap_cross") begin
          twice = pair_cap_cross_seen[first][second];
          pair_cap_cross[first][second] = value;
          pair_cap_cross_seen[first][second] = 1;
        end else if (base == "pair_tail_volt") begin
          twice = pair_tail_volt_seen[first][second];
          pair_tail_volt[first][second] = value;
          pair_tail_volt_seen[first][second] = 1;
        end else if (base == "pair_tail_gain") begin
          twice = pair_tail_gain_seen[first][second];
          pair_tail_gain[first][second] = value;
          pair_tail_gain_seen[first][second] = 1;
        end else
          known = 0;
      end
    end

    if (!known) $fatal(1, "zt_vco_model: unknown parameter %s (line %0d)", name, line_number);
    if (twice) $fatal(1, "zt_vco_model: %s given twice (line %0d)", name, line_number);
  endtask

  function automatic real scalar(input string name);
    integer index;
    for (index = 0; index < SCALARS; index = index + 1)
      if (name == scalar_name[index]) begin
        if (!scalar_seen[index]) $fatal(1, "zt_vco_model: parameter %s is missing", name);
        return scalar_value[index];
      end
    $fatal(1, "zt_vco_model: no scalar %s", name);
    return 0.0;
  endfunction

  function automatic real positive(input string name);
    real value;
    value = scalar(name);
    if (!(value > 0.0)) $fatal(1, "zt_vco_model: %s must be positive, not %g", name, value);
    return value;
  endfunction

  function automatic integer count_of(input string name, input integer largest, input integer least);
    real value;
    value = scalar(name);
    if (value != $rtoi(value) || value < least || value > largest)
      $fatal(1, "zt_vco_model: %s must be a whole number from %0d to %0d, not %g", name, least, largest, value);
    return $rtoi(value);
  endfunction

  task automatic check_table(input string name, input integer points, input integer largest, input integer kind);
    integer index;
    bit present;
    for (index = 0; index < largest; index = index + 1) begin
      case (kind)
        0: present = varactor_cap_seen[index];
        1: present = varactor_res_seen[index];
        2: present = fixed_cap_seen[index];
        3: present = fixed_cond_seen[index];
        4: present = cm_cap_seen[index];
        5: present = cm_cond_seen[index];
        6: present = pair_cm_cap_seen[index];
        7: present = pair_cm_cond_seen[index];
        default: present = tail_current_seen[index];
      endcase
      if (index < points && !present) $fatal(1, "zt_vco_model: parameter %s_%0d is missing", name, index);
      if (index >= points && present) $fatal(1, "zt_vco_model: unknown parameter %s_%0d (the table has %0d points)",
                                            name, index, points);
    end
  endtask

  task automatic load(input string path);
    integer fd, matched, line_number, index, j;
    string line, name, extra, first;
    real value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "zt_vco_model: cannot open %s", path);

    // one "name value" a line; # starts a comment
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number = line_number + 1;
      name = "";
      extra = "";
      matched = $sscanf(line, "%s %f %s", name, value, extra);
      if (matched <= 0 || name == "") continue;
      first = name.substr(0, 0);
      if (first == "#") continue;
      if (matched != 2 || value != value || (value != 0.0 && value == 2.0 * value))
        $fatal(1, "zt_vco_model: %s line %0d is not a name and a finite number: %s", path, line_number, line);
      store(name, value, line_number);
    end
    $fclose(fd);

    // scalars
    vdd_ref = positive("vdd_ref");
    temp_ref = scalar("temp_ref");
    cap_per_volt = scalar("cap_per_volt");
    cap_per_kelvin = scalar("cap_per_kelvin");
    inductance = positive("inductance");
    inductor_resistance = scalar("inductor_resistance");
    if (inductor_resistance < 0.0) $fatal(1, "zt_vco_model: inductor_resistance must not be negative");
    start_amplitude = positive("start_amplitude");
    start_cm = positive("start_cm");
    harmonics = count_of("harmonics", MAX_H, 0);
    u_first = scalar("varactor_u_first");
    u_step = positive("varactor_u_step");
    u_points = count_of("varactor_points", MAX_U, 2);
    f_first = positive("freq_first");
    f_step = positive("freq_step");
    f_points = count_of("freq_points", MAX_F, 2);
    x_first = scalar("pair_x_first");
    x_step = positive("pair_x_step");
    x_points = count_of("pair_x_points", MAX_X, 2);
    cm_first = scalar("pair_cm_first");
    cm_step = positive("pair_cm_step");
    cm_points = count_of("pair_cm_points", MAX_CM, 2);
    vtune_cap = scalar("vtune_cap");
    pair_extra_cond = scalar("pair_extra_cond");
    pair_extra_cap = scalar("pair_extra_cap");
    tail_first = positive("tail_volt_first");
    tail_step = positive("tail_volt_step");
    tail_points = count_of("tail_points", MAX_T, 2);
    if (vtune_cap < 0.0) $fatal(1, "zt_vco_model: vtune_cap must not be negative");
    coupling_cap = positive("coupling_cap");
    gate_bias_ratio = positive("gate_bias_ratio");
    gate_resistance = positive("gate_resistance");

    // bits
    for (index = 0; index < 4; index = index + 1) begin
      if (!cap_bit_seen[index]) $fatal(1, "zt_vco_model: parameter cap_bit%0d is missing", index);
      if (!res_bit_seen[index]) $fatal(1, "zt_vco_model: parameter res_bit%0d is missing", index);
      if (!cm_cap_bit_seen[index]) $fatal(1, "zt_vco_model: parameter cm_cap_bit%0d is missing", index);
      if (!(cap_bit[index] > 0.0)) $fatal(1, "zt_vco_model: cap_bit%0d must be positive, not %g", index, cap_bit[index]);
      if (cm_cap_bit[index] < 0.0) $fatal(1, "zt_vco_model: cm_cap_bit%0d must not be negative", index);
    end

    // tables, complete and within their sizes
    check_table("varactor_cap", u_points, MAX_U, 0);
    check_table("varactor_res", u_points, MAX_U, 1);
    check_table("fixed_cap", f_points, MAX_F, 2);
    check_table("fixed_cond", f_points, MAX_F, 3);
    check_table("cm_cap", f_points, MAX_F, 4);
    check_table("cm_cond", f_points, MAX_F, 5);
    check_table("pair_cm_cap", f_points, MAX_F, 6);
    check_table("pair_cm_cond", f_points, MAX_F, 7);
    check_table("tail_current", tail_points, MAX_T, 8);
    for (index = 0; index < MAX_CM; index = index + 1)
      for (j = 0; j < MAX_X; j = j + 1) begin
        if (index < cm_points && j < x_points) begin
          if (!pair_current_seen[index][j]) $fatal(1, "zt_vco_model: parameter pair_current_%0d_%0d is missing", index, j);
          if (!pair_cap_self_seen[index][j]) $fatal(1, "zt_vco_model: parameter pair_cap_self_%0d_%0d is missing", index, j);
          if (!pair_cap_cross_seen[index][j]) $fatal(1, "zt_vco_model: parameter pair_cap_cross_%0d_%0d is missing", index, j);
          if (!pair_tail_volt_seen[index][j]) $fatal(1, "zt_vco_model: parameter pair_tail_volt_%0d_%0d is missing", index, j);
          if (!pair_tail_gain_seen[index][j]) $fatal(1, "zt_vco_model: parameter pair_tail_gain_%0d_%0d is missing", index, j);
        end else if (pair_current_seen[index][j] || pair_cap_self_seen[index][j] || pair_cap_cross_seen[index][j]
                     || pair_tail_volt_seen[index][j] || pair_tail_gain_seen[index][j])
          $fatal(1, "zt_vco_model: pair table entry %0d_%0d lies outside its %0d by %0d points", index, j, cm_points, x_points);
      end
    for (index = 0; index < u_points; index = index + 1) begin
      if (varactor_cap[index] < 0.0) $fatal(1, "zt_vco_model: varactor_cap_%0d must not be negative", index);
      if (varactor_res[index] < 0.0) $fatal(1, "zt_vco_model: varactor_res_%0d must not be negative", index);
    end
    for (index = 0; index < f_points; index = index + 1) begin
      if (!(fixed_cap[index] > 0.0)) $fatal(1, "zt_vco_model: fixed_cap_%0d must be positive, not %g", index, fixed_cap[index]);
      if (fixed_cond[index] < 0.0) $fatal(1, "zt_vco_model: fixed_cond_%0d must not be negative", index);
      if (!(cm_cap[index] > 0.0)) $fatal(1, "zt_vco_model: cm_cap_%0d must be positive, not %g", index, cm_cap[index]);
      if (cm_cond[index] < 0.0) $fatal(1, "zt_vco_model: cm_cond_%0d must not be negative", index);
    end

    // varactor charge, the exact integral of the piecewise-linear capacitance
    varactor_charge[0] = 0.0;
    for (index = 1; index < u_points; index = index + 1)
      varactor_charge[index] = varactor_charge[index - 1] + u_step * (varactor_cap[index - 1] + varactor_cap[index]) / 2.0;
  endtask

  // ---------------------------------------------------------------- tables

  // position in a uniform table, clamped to its ends
  // Icarus takes no output arguments on functions, so the fraction comes back in located_fraction.
  real located_fraction;

  function automatic integer locate(input real value, input real first_value, input real step, input integer points);
    real position;
    integer index;
    position = (value - first_value) / step;
    if (position <= 0.0) begin
      located_fraction = 0.0;
      return 0;
    end
    if (position >= points - 1) begin
      located_fraction = 1.0;
      return points - 2;
    end
    index = $rtoi(position);
    located_fraction = position - index;
    return index;
  endfunction

  function automatic real varactor_cap_at(input real u);
    integer index;
    real fraction;
    index = locate(u, u_first, u_step, u_points);
    fraction = located_fraction;
    return varactor_cap[index] + fraction * (varactor_cap[index + 1] - varactor_cap[index]);
  endfunction

  function automatic real varactor_res_at(input real u);
    integer index;
    real fraction;
    index = locate(u, u_first, u_step, u_points);
    fraction = located_fraction;
    return varactor_res[index] + fraction * (varactor_res[index + 1] - varactor_res[index]);
  endfunction

  // charge of one varactor against its gate-to-well voltage; beyond the table its end capacitance carries on
  function automatic real varactor_charge_at(input real u);
    integer index;
    real position, span, low_cap, high_cap;
    position = (u - u_first) / u_step;
    if (position <= 0.0) return varactor_cap[0] * (u - u_first);
    if (position >= u_points - 1)
      return varactor_charge[u_points - 1] + varactor_cap[u_points - 1] * (u - u_first - (u_points - 1) * u_step);
    index = $rtoi(position);
    span = (position - index) * u_step;
    low_cap = varactor_cap[index];
    high_cap = varactor_cap[index + 1];
    return varactor_charge[index] + low_cap * span + (high_cap - low_cap) * span * span / (2.0 * u_step);
  endfunction

  // tables over frequency: 0 fixed_cap, 1 fixed_cond, 2 cm_cap, 3 cm_cond, 4 pair_cm_cap, 5 pair_cm_cond
  function automatic real on_table(input integer which, input real hz);
    integer index;
    real fraction, low, high;
    index = locate(hz, f_first, f_step, f_points);
    fraction = located_fraction;
    case (which)
      0: begin low = fixed_cap[index]; high = fixed_cap[index + 1]; end
      1: begin low = fixed_cond[index]; high = fixed_cond[index + 1]; end
      2: begin low = cm_cap[index]; high = cm_cap[index + 1]; end
      3: begin low = cm_cond[index]; high = cm_cond[index + 1]; end
      4: begin low = pair_cm_cap[index]; high = pair_cm_cap[index + 1]; end
      default: begin low = pair_cm_cond[index]; high = pair_cm_cond[index + 1]; end
    endcase
    return low + fraction * (high - low);
  endfunction

  // node p's current and capacitances at common mode c and half-swing x (node n is node p at -x)
  real pair_self, pair_cross, pair_tail_v, pair_tail_g;

  function automatic real pair_at(input real c, input real x);
    integer i, j;
    real fc, fx, w00, w01, w10, w11;
    if (c < cm_first || c > cm_first + (cm_points - 1) * cm_step || x < x_first || x > x_first + (x_points - 1) * x_step)
      off_table = 1;
    i = locate(c, cm_first, cm_step, cm_points);
    fc = located_fraction;
    j = locate(x, x_first, x_step, x_points);
    fx = located_fraction;
    w00 = (1.0 - fc) * (1.0 - fx);
    w01 = (1.0 - fc) * fx;
    w10 = fc * (1.0 - fx);
    w11 = fc * fx;
    pair_self = w00 * pair_cap_self[i][j] + w01 * pair_cap_self[i][j+1] + w10 * pair_cap_self[i+1][j] + w11 * pair_cap_self[i+1][j+1];
    pair_tail_v = w00 * pair_tail_volt[i][j] + w01 * pair_tail_volt[i][j+1] + w10 * pair_tail_volt[i+1][j] + w11 * pair_tail_volt[i+1][j+1];
    pair_tail_g = w00 * pair_tail_gain[i][j] + w01 * pair_tail_gain[i][j+1] + w10 * pair_tail_gain[i+1][j] + w11 * pair_tail_gain[i+1][j+1];
    pair_cross = w00 * pair_cap_cross[i][j] + w01 * pair_cap_cross[i][j+1] + w10 * pair_cap_cross[i+1][j] + w11 * pair_cap_cross[i+1][j+1];
    return w00 * pair_current[i][j] + w01 * pair_current[i][j+1] + w10 * pair_current[i+1][j] + w11 * pair_current[i+1][j+1];
  endfunction

  // the tail device's current against the tail node's voltage, straight on past the table's ends
  function automatic real tail_current_at(input real volt);
    integer index;
    real position;
    position = (volt - tail_first) / tail_step;
    if (position <= 0.0) index = 0;
    else if (position >= tail_points - 1) index = tail_points - 2;
    else index = $rtoi(position);
    return tail_current[index] + (position - index) * (tail_current[index + 1] - tail_current[index]);
  endfunction

  // ---------------------------------------------------------------- linear tank

  // supply and temperature terms of the fixed part
  function automatic real cap_terms();
    return cap_per_volt * (vdd - vdd_ref) + cap_per_kelvin * (temp_c - temp_ref);
  endfunction

  // differential admittance of the inductor, fixed part and on bits at w
  real tank_b, common_b;

  function automatic real tank_admittance(input real w, input logic [3:0] code);
    integer k;
    real g, b, denominator, product;
    denominator = inductor_resistance * inductor_resistance + w * w * inductance * inductance;
    g = inductor_resistance / denominator + on_table(1, w / (2.0 * PI));
    b = -w * inductance / denominator + w * (on_table(0, w / (2.0 * PI)) + cap_terms());
    for (k = 0; k < 4; k = k + 1)
      if (code[k]) begin
        product = w * cap_bit[k] * res_bit[k];
        g = g + w * product * cap_bit[k] / (1.0 + product * product);
        b = b + w * cap_bit[k] / (1.0 + product * product);
      end
    tank_b = b;
    return g;
  endfunction

  // common-mode admittance of the tank nodes together, and what the pair has beyond its tables
  function automatic real common_admittance(input real w, input logic [3:0] code);
    integer k;
    real cap;
    cap = on_table(2, w / (2.0 * PI)) + on_table(4, w / (2.0 * PI));
    for (k = 0; k < 4; k = k + 1)
      if (code[k]) cap = cap + cm_cap_bit[k];
    common_b = w * cap;
    return on_table(3, w / (2.0 * PI)) + on_table(5, w / (2.0 * PI));
  endfunction

  // ---------------------------------------------------------------- balance

  // Icarus passes no arrays to subroutines, so the balance works on these.
  real trial [0:MAX_UNKNOWNS-1];
  real half [0:N-1];
  real half_slope [0:N-1];
  real common [0:N-1];
  real common_slope [0:N-1];
  real base_residual [0:MAX_UNKNOWNS-1];
  real rhs [0:MAX_UNKNOWNS-1];
  real delta [0:MAX_UNKNOWNS-1];
  real elimination [0:MAX_UNKNOWNS-1][0:MAX_UNKNOWNS];

  // The gates sit on 1 Mohm and VTUNE on a few kohm, so at the carrier and its harmonics both
  // float: the charge of each gate node (its coupling capacitor and varactor) and of the wells
  // with VTUNE's own capacitance stays the same through a cycle. At each sample the two gates and
  // VTUNE are found for the charges gate_charge and well_charge. VTUNE's mean is held at the pin's
  // voltage, and the gates' mean at VB, where the 1 Mohm leaves it, unless gates_held keeps their
  // charge from the last solve.
  function automatic real bias_volt();
    return gate_bias_ratio * vdd;
  endfunction

  // gate_p, gate_n and well at sample k for the present charges, by Newton from where they were
  task automatic solve_sample(input integer k);
    integer step;
    real cap_p, cap_n, series_p, series_n, miss_p, miss_n, miss_w, total, change_w, change_p, change_n;
    for (step = 0; step < 30; step = step + 1) begin
      cap_p = varactor_cap_at(gate_p[k] - well[k]);
      cap_n = varactor_cap_at(gate_n[k] - well[k]);
      miss_p = coupling_cap * (gate_p[k] - common[k] - half[k]) + varactor_charge_at(gate_p[k] - well[k]) - gate_charge;
      miss_n = coupling_cap * (gate_n[k] - common[k] + half[k]) + varactor_charge_at(gate_n[k] - well[k]) - gate_charge;
      miss_w = vtune_cap * well[k] - varactor_charge_at(gate_p[k] - well[k]) - varactor_charge_at(gate_n[k] - well[k])
               - well_charge;
      series_p = cap_p * coupling_cap / (cap_p + coupling_cap);
      series_n = cap_n * coupling_cap / (cap_n + coupling_cap);
      total = vtune_cap + series_p + series_n;
      change_w = total > 0.0 ? (-miss_w - cap_p * miss_p / (coupling_cap + cap_p) - cap_n * miss_n / (coupling_cap + cap_n)) / total
                             : 0.0;
      change_p = (-miss_p + cap_p * change_w) / (coupling_cap + cap_p);
      change_n = (-miss_n + cap_n * change_w) / (coupling_cap + cap_n);
      gate_p[k] = gate_p[k] + change_p;
      gate_n[k] = gate_n[k] + change_n;
      well[k] = well[k] + change_w;
      if (change_p < 1e-12 && change_p > -1e-12 && change_n < 1e-12 && change_n > -1e-12
          && change_w < 1e-12 && change_w > -1e-12) break;
    end
  endtask

  // the two charges, so that VTUNE's mean is tune and the gates' mean is VB or their charge held
  task automatic solve_varactor(input real tune);
    integer k, pass;
    real cap_p, cap_n, total, well_per_gate, well_per_well, mean_gate, mean_well;
    real gate_by_gate, gate_by_well, well_by_gate, well_by_well, miss_gate, miss_well, det;
    for (pass = 0; pass < 40; pass = pass + 1) begin
      mean_gate = 0.0; mean_well = 0.0;
      gate_by_gate = 0.0; gate_by_well = 0.0; well_by_gate = 0.0; well_by_well = 0.0;
      for (k = 0; k < N; k = k + 1) begin
        solve_sample(k);
        mean_gate = mean_gate + (gate_p[k] + gate_n[k]) / (2.0 * N);
        mean_well = mean_well + well[k] / N;

        // how this sample's gate and VTUNE move with each charge
        cap_p = varactor_cap_at(gate_p[k] - well[k]);
        cap_n = varactor_cap_at(gate_n[k] - well[k]);
        total = vtune_cap + cap_p * coupling_cap / (cap_p + coupling_cap) + cap_n * coupling_cap / (cap_n + coupling_cap);
        if (total > 0.0) begin
          well_per_well = 1.0 / total;
          well_per_gate = (cap_p / (coupling_cap + cap_p) + cap_n / (coupling_cap + cap_n)) / total;
        end else begin
          well_per_well = 0.0;
          well_per_gate = 0.0;
        end
        well_by_well = well_by_well + well_per_well / N;
        well_by_gate = well_by_gate + well_per_gate / N;
        gate_by_well = gate_by_well + (cap_p / (coupling_cap + cap_p) + cap_n / (coupling_cap + cap_n)) * well_per_well / (2.0 * N);
        gate_by_gate = gate_by_gate + ((1.0 + cap_p * well_per_gate) / (coupling_cap + cap_p)
                                       + (1.0 + cap_n * well_per_gate) / (coupling_cap + cap_n)) / (2.0 * N);
      end
      gate_mean = mean_gate;
      if (well_by_well > 0.0) gate_cap = 1.0 / (gate_by_gate - gate_by_well * well_by_gate / well_by_well);
      else gate_cap = 1.0 / gate_by_gate;

      miss_well = tune - mean_well;
      miss_gate = gates_held ? 0.0 : bias_volt() - mean_gate;
      if (miss_well < 1e-10 && miss_well > -1e-10 && miss_gate < 1e-10 && miss_gate > -1e-10) break;
      if (gates_held && well_by_well > 0.0)
        well_charge = well_charge + miss_well / well_by_well;
      else if (!(well_by_well > 0.0)) begin
        for (k = 0; k < N; k = k + 1) well[k] = tune;
        if (gates_held) break;
        gate_charge = gate_charge + miss_gate / gate_by_gate;
      end else begin
        det = gate_by_gate * well_by_well - gate_by_well * well_by_gate;
        gate_charge = gate_charge + (miss_gate * well_by_well - gate_by_well * miss_well) / det;
        well_charge = well_charge + (gate_by_gate * miss_well - miss_gate * well_by_gate) / det;
      end
    end
  endtask

  // residuals of the balance at the unknowns in trial, in mA
  task automatic evaluate(input real tune, input logic [3:0] code);
    real w, amplitude, cm;
    real current_p, current_n, cap_pp, cap_pn, cap_np, cap_nn, vp_slope, vn_slope;
    real ip, in, ivp, ivn, cap_p, cap_n, total, well_slope, gate_p_slope, gate_n_slope, weight;
    real fund_pair_re, fund_pair_im, fund_var_re, fund_var_im, dc;
    real cm_re [1:MAX_H];
    real cm_im [1:MAX_H];
    real dh_re [1:MAX_H];
    real dh_im [1:MAX_H];
    real g, b, g_lin, b_lin, value_re, value_im, res_sum, weight_sum;
    real tail_hold, tail_here, gain_p, gain_n, tail_draw;
    integer k, m, order, index;

    w = trial[0] * 1e10;
    amplitude = trial[1];
    cm = trial[2];
    tail_hold = trial[3 + 4 * harmonics];

    // trajectory: half the differential swing and the common mode, and their slopes per radian
    for (k = 0; k < N; k = k + 1) begin
      half[k] = amplitude * cos_table[1][k] / 2.0;
      half_slope[k] = -amplitude * sin_table[1][k] / 2.0;
      common[k] = cm;
      common_slope[k] = 0.0;
      for (m = 1; m <= harmonics; m = m + 1) begin
        order = 2 * m + 1;
        value_re = trial[3 + 2 * harmonics + 2 * (m - 1)];
        value_im = trial[4 + 2 * harmonics + 2 * (m - 1)];
        half[k] = half[k] + (value_re * cos_table[order][k] - value_im * sin_table[order][k]) / 2.0;
        half_slope[k] = half_slope[k] - order * (value_re * sin_table[order][k] + value_im * cos_table[order][k]) / 2.0;
        order = 2 * m;
        value_re = trial[3 + 2 * (m - 1)];
        value_im = trial[4 + 2 * (m - 1)];
        common[k] = common[k] + value_re * cos_table[order][k] - value_im * sin_table[order][k];
        common_slope[k] = common_slope[k] - order * (value_re * sin_table[order][k] + value_im * cos_table[order][k]);
      end
    end

    solve_varactor(tune);

    // currents into the pair and the varactors, and their Fourier sums
    fund_pair_re = 0.0; fund_pair_im = 0.0; fund_var_re = 0.0; fund_var_im = 0.0; dc = 0.0; tail_draw = 0.0;
    res_sum = 0.0; weight_sum = 0.0;
    for (m = 1; m <= MAX_H; m = m + 1) begin
      cm_re[m] = 0.0; cm_im[m] = 0.0; dh_re[m] = 0.0; dh_im[m] = 0.0;
    end
    for (k = 0; k < N; k = k + 1) begin
      // pair, with its tail node held at tail_hold rather than where the table's DC run left it
      current_p = pair_at(common[k], half[k]);
      cap_pp = pair_self;
      cap_pn = pair_cross;
      tail_here = pair_tail_v;
      gain_p = pair_tail_g;
      current_n = pair_at(common[k], -half[k]);
      cap_nn = pair_self;
      cap_np = pair_cross;
      gain_n = pair_tail_g;
      vp_slope = common_slope[k] + half_slope[k];
      vn_slope = common_slope[k] - half_slope[k];
      ip = current_p + gain_p * (tail_hold - tail_here) + w * (cap_pp * vp_slope + cap_pn * vn_slope);
      in = current_n + gain_n * (tail_hold - tail_here) + w * (cap_np * vp_slope + cap_nn * vn_slope);
      tail_draw = tail_draw + (tail_current_at(tail_here) - (gain_p + gain_n) * (tail_hold - tail_here)) / N;

      // the branches' currents from the gates' and VTUNE's slopes at the same charges
      cap_p = varactor_cap_at(gate_p[k] - well[k]);
      cap_n = varactor_cap_at(gate_n[k] - well[k]);
      total = vtune_cap + cap_p * coupling_cap / (cap_p + coupling_cap) + cap_n * coupling_cap / (cap_n + coupling_cap);
      well_slope = total > 0.0 ? coupling_cap * (cap_p * vp_slope / (coupling_cap + cap_p)
                                                 + cap_n * vn_slope / (coupling_cap + cap_n)) / total : 0.0;
      gate_p_slope = (coupling_cap * vp_slope + cap_p * well_slope) / (coupling_cap + cap_p);
      gate_n_slope = (coupling_cap * vn_slope + cap_n * well_slope) / (coupling_cap + cap_n);
      ivp = w * coupling_cap * (vp_slope - gate_p_slope);
      ivn = w * coupling_cap * (vn_slope - gate_n_slope);

      fund_pair_re = fund_pair_re + (ip - in) / 2.0 * cos_table[1][k];
      fund_pair_im = fund_pair_im - (ip - in) / 2.0 * sin_table[1][k];
      fund_var_re = fund_var_re + (ivp - ivn) / 2.0 * cos_table[1][k];
      fund_var_im = fund_var_im - (ivp - ivn) / 2.0 * sin_table[1][k];
      dc = dc + (ip + in) / N;
      for (m = 1; m <= harmonics; m = m + 1) begin
        cm_re[m] = cm_re[m] + (ip + in + ivp + ivn) * cos_table[2 * m][k];
        cm_im[m] = cm_im[m] - (ip + in + ivp + ivn) * sin_table[2 * m][k];
        dh_re[m] = dh_re[m] + (ip - in + ivp - ivn) / 2.0 * cos_table[2 * m + 1][k];
        dh_im[m] = dh_im[m] - (ip - in + ivp - ivn) / 2.0 * sin_table[2 * m + 1][k];
      end

      // series loss of the varactors, weighted as the fundamental's current is
      weight = sin_table[1][k] * sin_table[1][k];
      res_sum = res_sum + weight * varactor_res_at(gate_p[k] - well[k]);
      weight_sum = weight_sum + weight;
    end

    // fundamental: the pair and the averaged varactors against the rest of the tank
    fund_pair_re = 2.0 * fund_pair_re / N;
    fund_pair_im = 2.0 * fund_pair_im / N;
    fund_var_re = 2.0 * fund_var_re / N;
    fund_var_im = 2.0 * fund_var_im / N;
    cap_var_eff = fund_var_im / (w * amplitude);
    res_var_eff = res_sum / weight_sum;
    g_lin = tank_admittance(w, code);
    b_lin = tank_b;
    // varactor_res is one gate's series resistance, and cap_var_eff is differential, half a branch
    g = g_lin + 2.0 * w * w * cap_var_eff * cap_var_eff * res_var_eff;
    g = g + pair_extra_cond;
    b_lin = b_lin + w * pair_extra_cap;
    residual[0] = 1e3 * (fund_pair_re + fund_var_re + g * amplitude);
    residual[1] = 1e3 * (fund_pair_im + fund_var_im + b_lin * amplitude);

    // no DC path for the tank's common mode, and the pair draws what the tail gives at its mean
    residual[2] = 1e3 * dc;
    residual[3 + 4 * harmonics] = 1e3 * (tail_draw - tail_current_at(tail_hold));

    // harmonics against the tank's common-mode and differential admittances
    for (m = 1; m <= harmonics; m = m + 1) begin
      index = 3 + 2 * (m - 1);
      g = common_admittance(2 * m * w, code);
      b = common_b;
      residual[index] = 1e3 * (2.0 * cm_re[m] / N + g * trial[index] - b * trial[index + 1]);
      residual[index + 1] = 1e3 * (2.0 * cm_im[m] / N + g * trial[index + 1] + b * trial[index]);
      index = 3 + 2 * harmonics + 2 * (m - 1);
      g = tank_admittance((2 * m + 1) * w, code);
      b = tank_b;
      residual[index] = 1e3 * (2.0 * dh_re[m] / N + g * trial[index] - b * trial[index + 1]);
      residual[index + 1] = 1e3 * (2.0 * dh_im[m] / N + g * trial[index + 1] + b * trial[index]);
    end
  endtask

  // Gaussian elimination with partial pivoting of jacobian * delta = rhs
  task automatic linear_solve(output bit singular);
    real factor, swap, magnitude, largest;
    integer row, col, pivot, other;
    singular = 0;
    for (row = 0; row < unknowns; row = row + 1) begin
      for (col = 0; col < unknowns; col = col + 1) elimination[row][col] = jacobian[row][col];
      elimination[row][unknowns] = rhs[row];
    end
    for (col = 0; col < unknowns; col = col + 1) begin
      pivot = col;
      largest = 0.0;
      for (row = col; row < unknowns; row = row + 1) begin
        magnitude = elimination[row][col] < 0.0 ? -elimination[row][col] : elimination[row][col];
        if (magnitude > largest) begin
          largest = magnitude;
          pivot = row;
        end
      end
      if (largest == 0.0) begin
        singular = 1;
        return;
      end
      if (pivot != col)
        for (other = col; other <= unknowns; other = other + 1) begin
          swap = elimination[col][other];
          elimination[col][other] = elimination[pivot][other];
          elimination[pivot][other] = swap;
        end
      for (row = col + 1; row < unknowns; row = row + 1) begin
        factor = elimination[row][col] / elimination[col][col];
        for (other = col; other <= unknowns; other = other + 1)
          elimination[row][other] = elimination[row][other] - factor * elimination[col][other];
      end
    end
    for (row = unknowns - 1; row >= 0; row = row - 1) begin
      factor = elimination[row][unknowns];
      for (col = row + 1; col < unknowns; col = col + 1) factor = factor - elimination[row][col] * delta[col];
      delta[row] = factor / elimination[row][row];
    end
  endtask

  task automatic build_jacobian(input real tune, input logic [3:0] code);
    integer row, col;
    for (row = 0; row < unknowns; row = row + 1) trial[row] = state[row];
    evaluate(tune, code);
    for (row = 0; row < unknowns; row = row + 1) base_residual[row] = residual[row];
    for (col = 0; col < unknowns; col = col + 1) begin
      for (row = 0; row < unknowns; row = row + 1) trial[row] = state[row];
      trial[col] = trial[col] + 1e-6;
      evaluate(tune, code);
      for (row = 0; row < unknowns; row = row + 1) jacobian[row][col] = (residual[row] - base_residual[row]) / 1e-6;
    end
    jacobian_valid = 1;
  endtask

  // tail node at rest
  function automatic real tail_at_rest(input real c);
    real current;
    current = pair_at(c, 0.0);
    return pair_tail_v;
  endfunction

  // differential capacitance of the pair at rest
  function automatic real pair_cap_at(input real c);
    real current;
    current = pair_at(c, 0.0);
    return (pair_self - pair_cross) / 2.0;
  endfunction

  // the linear tank's resonance with the small-signal pair and varactors, as a start
  function automatic real small_signal_start(input real tune, input logic [3:0] code);
    real low_w, high_w, middle, g, b, cap_rest, b_low, cap_var;
    integer step;
    cap_var = varactor_cap_at(bias_volt() - tune);
    cap_rest = pair_cap_at(start_cm) + cap_var * coupling_cap / (cap_var + coupling_cap) / 2.0;
    low_w = 2.0 * PI * 0.2e9;
    high_w = 2.0 * PI * 20e9;
    g = tank_admittance(low_w, code);
    b_low = tank_b + low_w * cap_rest;
    g = tank_admittance(high_w, code);
    if (b_low >= 0.0 || tank_b + high_w * cap_rest <= 0.0)
      $fatal(1, "zt_vco_model: the tank's susceptance has no zero from 0.2 to 20 GHz (band %b, vtune %g V)", code, tune);
    for (step = 0; step < 80; step = step + 1) begin
      middle = (low_w + high_w) / 2.0;
      g = tank_admittance(middle, code);
      if (tank_b + middle * cap_rest < 0.0) low_w = middle;
      else high_w = middle;
    end
    return (low_w + high_w) / 2.0;
  endfunction

  // Newton on the balance; the Jacobian is rebuilt only when a step stops shrinking
  task automatic balance(input real tune, input logic [3:0] code, output bit converged);
    real size, last_size, limit, magnitude;
    integer iteration, row, rebuilds;
    bit singular;
    converged = 0;
    last_size = 1e99;
    rebuilds = 0;
    if (!jacobian_valid) build_jacobian(tune, code);
    for (iteration = 0; iteration < 60; iteration = iteration + 1) begin
      off_table = 0;
      for (row = 0; row < unknowns; row = row + 1) trial[row] = state[row];
      evaluate(tune, code);
      for (row = 0; row < unknowns; row = row + 1) rhs[row] = -residual[row];
      linear_solve(singular);
      if (singular) begin
        if (rebuilds > 3) return;
        build_jacobian(tune, code);
        rebuilds = rebuilds + 1;
        continue;
      end
      size = 0.0;
      for (row = 0; row < unknowns; row = row + 1) begin
        magnitude = delta[row] < 0.0 ? -delta[row] : delta[row];
        if (magnitude > size) size = magnitude;
      end
      limit = size > 0.05 ? 0.05 / size : 1.0;
      for (row = 0; row < unknowns; row = row + 1) state[row] = state[row] + limit * delta[row];
      if (state[1] < 0.02) state[1] = 0.02;
      if (size < 1e-9) begin
        if (off_table)
          $fatal(1, "zt_vco_model: the swing (%g V at %g V common mode) leaves the pair table", state[1], state[2]);
        converged = 1;
        return;
      end
      if (size > 0.5 * last_size && rebuilds < 8) begin
        build_jacobian(tune, code);
        rebuilds = rebuilds + 1;
      end
      last_size = size;
    end
  endtask

  task automatic restart(input real tune, input logic [3:0] code);
    integer index;
    for (index = 0; index < MAX_UNKNOWNS; index = index + 1) state[index] = 0.0;
    state[0] = small_signal_start(tune, code) / 1e10;
    state[1] = start_amplitude;
    state[2] = start_cm;
    state[3 + 4 * harmonics] = tail_at_rest(start_cm);
    for (index = 0; index < N; index = index + 1) begin
      gate_p[index] = bias_volt();
      gate_n[index] = bias_volt();
      well[index] = tune;
    end
    if (!gates_held) gate_charge = coupling_cap * (bias_volt() - start_cm) + varactor_charge_at(bias_volt() - tune);
    well_charge = vtune_cap * tune - 2.0 * varactor_charge_at(bias_volt() - tune);
    jacobian_valid = 0;
  endtask

  // The bias resistance carries (VB - gates' mean) / gate_resistance into each gate over a cycle,
  // so the held charge decays towards the settled one with gate_resistance * gate_cap. Each step
  // is exact for that linear decay, however long.
  task automatic recover_gates();
    real elapsed;
    elapsed = $realtime * 1e-12 - gate_time;
    gate_charge = gate_charge - (1.0 - $exp(-elapsed / (gate_resistance * gate_cap))) * gate_cap * (gate_mean - bias_volt());
  endtask

  // from the last solution when there is one for this band, else from the small-signal resonance
  task automatic find_oscillation(input real tune, input logic [3:0] code);
    bit converged;
    if (!solved || code != solved_band) restart(tune, code);
    balance(tune, code, converged);
    if (!converged) begin
      restart(tune, code);
      balance(tune, code, converged);
    end
    if (!converged)
      $fatal(1, "zt_vco_model: no steady oscillation found (band %b, vtune %g V, vdd %g V, %g C)", code, tune, vdd, temp_c);
    if (state[1] < 0.05)
      $fatal(1, "zt_vco_model: the pair cannot hold a swing (band %b, vtune %g V)", code, tune);
    solved = 1;
    solved_band = code;
  endtask

  // peak to peak over the cycle of gate_p (0) or of VTUNE (1), for +zt_debug
  function automatic real peak_to_peak(input integer which);
    real lowest, highest, value;
    integer k;
    lowest = 1e9;
    highest = -1e9;
    for (k = 0; k < N; k = k + 1) begin
      value = which == 0 ? gate_p[k] : well[k];
      if (value < lowest) lowest = value;
      if (value > highest) highest = value;
    end
    return highest - lowest;
  endfunction

  // ---------------------------------------------------------------- top level

  initial begin : read_parameters
    string path;
    integer k, order;
    freq_hz = 0.0;
    solved = 0;
    jacobian_valid = 0;
    if (!$value$plusargs("zt_params=%s", path)) $fatal(1, "zt_vco_model: no +zt_params=FILE");
    name_scalars();
    load(path);
    recovery = $test$plusargs("zt_gate_recovery");
    gates_held = 0;
    gate_offset = 0.0;
    unknowns = 4 + 4 * harmonics;
    for (order = 0; order <= 2 * MAX_H + 1; order = order + 1)
      for (k = 0; k < N; k = k + 1) begin
        cos_table[order][k] = $cos(2.0 * PI * order * k / N);
        sin_table[order][k] = $sin(2.0 * PI * order * k / N);
      end
    loaded = 1;
  end

  // The first solve after enable finds the gates at VB, where the enable window leaves them.
  always @(vtune or band or vdd or temp_c or en or loaded or recovery_tick) begin
    if (loaded) begin
      if (en !== 1'b1) begin
        freq_hz = 0.0;
        gates_held = 0;
      end else if ($isunknown(band)) $fatal(1, "zt_vco_model: band is unknown while en is high");
      else begin
        if (gates_held) recover_gates();
        find_oscillation(vtune, band);
        gates_held = recovery;
        gate_time = $realtime * 1e-12;
        gate_offset = gate_mean - bias_volt();
        freq_hz = state[0] * 1e10 / (2.0 * PI);
        if ($test$plusargs("zt_debug"))
          $display({"zt_vco_model: band %0d vtune %.3f: %.3f MHz, swing %.4f V, common mode %.4f V, varactor %.2f fF, ",
                    "gates %.4f V swinging %.4f V, VTUNE ripple %.4f V, tail %.4f V"},
                   band, vtune, freq_hz / 1e6, state[1], state[2], cap_var_eff * 1e15, gate_mean, peak_to_peak(0),
                   peak_to_peak(1), state[unknowns - 1]);
      end
    end
  end

  // recovery steps, a small part of the gates' time constant, until they are within 10 uV of VB
  localparam real RECOVERY_STEP_PS = 500.0e3;

  initial begin : recovery_clock
    wait (loaded);
    if (recovery)
      forever begin
        #(RECOVERY_STEP_PS);
        if (gates_held && en === 1'b1 && (gate_offset > 1e-5 || gate_offset < -1e-5)) recovery_tick = ~recovery_tick;
      end
  end

  // ---------------------------------------------------------------- DIV4

  // A DIV4 half period is two LO periods. Phase is the part of the present half period already
  // run; when the frequency moves, the part run so far is kept and the rest runs at the new rate.
  real phase, rate, last_time;

  initial begin
    div4 = 1'b0;
    phase = 0.0;
    rate = 0.0;
    last_time = 0.0;
  end

  always @(freq_hz) begin
    phase = phase + ($realtime * 1e-12 - last_time) * rate;
    last_time = $realtime * 1e-12;
    rate = freq_hz / 2.0;
    if (rate <= 0.0) begin
      phase = 0.0;
      div4 = 1'b0;
    end
    disable half_period;
  end

  always begin : half_period
    if (rate > 0.0) begin
      #(((1.0 - phase) / rate) * 1e12);
      phase = phase + ($realtime * 1e-12 - last_time) * rate - 1.0;
      last_time = $realtime * 1e-12;
      if (phase < 0.0) phase = 0.0;
      div4 = ~div4;
    end else
      @(freq_hz);
  end

endmodule
