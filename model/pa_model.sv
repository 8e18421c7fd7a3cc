// Real-number model of the amplifier from bias code to output power, harmonics and supply.
`timescale 1ns / 1ps

module pa_model (
  input  logic [4:0] code,   // DAC code
  input  logic       en,     // bias and driver enabled
  input  logic       carrier,// carrier present on rf_in
  output logic       above,  // output power above the trip level
  output real        pout_dbm, h2_dbc, h3_dbc, supply_mw, efficiency_pct
);

  localparam int SAMPLES = 360;           // points of one carrier period
  localparam int DRAIN_ITERATIONS = 400;  // fixed-point limit for the drain voltage
  localparam real DRAIN_TOLERANCE = 1e-7; // V, on every drain harmonic
  localparam real RELAXATION = 0.5;
  localparam real OFF_DBM = -200.0;
  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;

  // PARAMETERS
  localparam int VDD = 0, TEMP = 1, DAC_BIT0 = 2, DAC_KNEE = 7, DAC_KNEE_SLOPE = 8, RF = 9,
                 RB = 10, FOOT_VT = 11, FOOT_N = 12, FOOT_IS = 13, VGB_REF = 14, VGA = 15,
                 VGA_SLOPE = 16, GATE_H2_RATIO = 17, GATE_H2_PHASE = 18, GATE_H3_RATIO = 19,
                 GATE_H3_PHASE = 20, DRIVER_CURRENT = 21, DRIVER_SLOPE = 22, M1_BETA = 23,
                 M1_VT = 24, M1_N = 25, M1_DIBL = 26, M1_THETA = 27, M1_CLM = 28, M1_ALPHA = 29,
                 M1_V0 = 30, M1_KNEE = 31, NET_G = 32, NET_L = 33, NET_CD = 34, NET_CS = 35,
                 NET_CP = 36, LOAD = 37, F0 = 38, SETTLE = 39, DAC_KNEE_DROP = 40,
                 PARAMETER_COUNT = 41;

  function automatic string parameter_name(input int index);
    case (index)
      VDD: return "vdd_v";
      TEMP: return "temp_c";
      DAC_BIT0: return "dac_bit0_a";
      DAC_BIT0 + 1: return "dac_bit1_a";
      DAC_BIT0 + 2: return "dac_bit2_a";
      DAC_BIT0 + 3: return "dac_bit3_a";
      DAC_BIT0 + 4: return "dac_bit4_a";
      DAC_KNEE: return "dac_knee_v";
      DAC_KNEE_SLOPE: return "dac_knee_slope_v";
      RF: return "rf_ohm";
      RB: return "rb_ohm";
      FOOT_VT: return "foot_vt_v";
      FOOT_N: return "foot_n";
      FOOT_IS: return "foot_is_a";
      VGB_REF: return "vgb_ref_v";
      VGA: return "vga_v";
      VGA_SLOPE: return "vga_slope";
      GATE_H2_RATIO: return "gate_h2_ratio";
      GATE_H2_PHASE: return "gate_h2_phase_rad";
      GATE_H3_RATIO: return "gate_h3_ratio";
      GATE_H3_PHASE: return "gate_h3_phase_rad";
      DRIVER_CURRENT: return "driver_current_a";
      DRIVER_SLOPE: return "driver_current_slope_a_per_v";
      M1_BETA: return "m1_beta";
      M1_VT: return "m1_vt_v";
      M1_N: return "m1_n";
      M1_DIBL: return "m1_dibl";
      M1_THETA: return "m1_theta";
      M1_CLM: return "m1_clm";
      M1_ALPHA: return "m1_alpha";
      M1_V0: return "m1_v0_v";
      M1_KNEE: return "m1_knee";
      NET_G: return "net_g_s";
      NET_L: return "net_l_h";
      NET_CD: return "net_cd_f";
      NET_CS: return "net_cs_f";
      NET_CP: return "net_cp_f";
      LOAD: return "load_ohm";
      F0: return "f0_hz";
      SETTLE: return "settle_s";
      DAC_KNEE_DROP: return "dac_knee_drop_v";
      default: return "";
    endcase
  endfunction

  real p [0:PARAMETER_COUNT-1];
  real trip_dbm = 0.0;
  real ut;

  task automatic read_parameters();
    string path, line, name, extra;
    int handle, count, index, number;
    real value;
    bit seen [0:PARAMETER_COUNT-1];

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "pa_model: no +model_params=PATH given");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "pa_model: cannot open parameter file %s", path);
    for (index = 0; index < PARAMETER_COUNT; index++) seen[index] = 0;

    number = 0;
    while ($fgets(line, handle) > 0) begin
      number++;
      for (index = 0; index < line.len(); index++)
        if (line[index] == "#") begin
          line = line.substr(0, index - 1);
          break;
        end
      name = "";
      extra = "";
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0 && name == "") continue;
      if (count != 2)
        $fatal(1, "pa_model: %s:%0d: unparsed line: %s", path, number, line);
      index = 0;
      while (index < PARAMETER_COUNT && parameter_name(index) != name) index++;
      if (index == PARAMETER_COUNT)
        $fatal(1, "pa_model: %s:%0d: unknown parameter %s", path, number, name);
      if (seen[index])
        $fatal(1, "pa_model: %s:%0d: parameter %s given twice", path, number, name);
      p[index] = value;
      seen[index] = 1;
    end
    $fclose(handle);

    for (index = 0; index < PARAMETER_COUNT; index++)
      if (!seen[index])
        $fatal(1, "pa_model: %s lacks parameter %s", path, parameter_name(index));
    if (p[SETTLE] < 0.0 || p[SETTLE] > 40e-9)
      $fatal(1, "pa_model: settle_s %g is outside 0 to 40 ns", p[SETTLE]);

    if ($value$plusargs("trip_dbm=%s", line)) begin
      if ($sscanf(line, "%f %s", trip_dbm, extra) != 1)
        $fatal(1, "pa_model: +trip_dbm=%s is not a number", line);
      $display("pa_model: trip level %0.3f dBm", trip_dbm);
    end
  endtask

  // CODE TO GATE BIAS
  // Each bit is a current source that loses headroom near its knee. The steered current
  // sets the foot (inverse EKV law) and drops across R_B to the gate and across R_F to the DAC.
  // The carrier's ripple on ibias lowers the knee by dac_knee_drop_v.
  function automatic real foot_voltage(input real current);
    return p[FOOT_VT] + 2.0 * p[FOOT_N] * ut * $ln($exp($sqrt(current / p[FOOT_IS])) - 1.0);
  endfunction

  function automatic real gate_bias(input int code_value);
    real nominal, low, high, current, output_v;
    int bit_index, iteration;
    if (code_value == 0) return 0.0;
    nominal = 0.0;
    for (bit_index = 0; bit_index < 5; bit_index++)
      if (code_value[bit_index]) nominal += p[DAC_BIT0 + bit_index];
    // bisection, because the headroom loss falls as the current rises
    low = 0.0;
    high = nominal;
    for (iteration = 0; iteration < 60; iteration++) begin
      current = (low + high) / 2.0;
      output_v = foot_voltage(current) + current * (p[RB] + p[RF]);
      if (current < nominal * (1.0 - $exp((output_v - p[DAC_KNEE] + p[DAC_KNEE_DROP]) / p[DAC_KNEE_SLOPE])))
        low = current;
      else
        high = current;
    end
    current = (low + high) / 2.0;
    return foot_voltage(current) + current * p[RB];
  endfunction

  // DEVICE LAW OF M1
  function automatic real drain_current(input real vgs, input real vds);
    real x, overdrive, saturation, ratio, shape;
    x = (vgs - p[M1_VT] + p[M1_DIBL] * vds) / (2.0 * p[M1_N] * ut);
    overdrive = 2.0 * p[M1_N] * ut * (x > 30.0 ? x + $ln(1.0 + $exp(-x)) : $ln(1.0 + $exp(x)));
    saturation = p[M1_ALPHA] * overdrive + p[M1_V0];
    ratio = vds / saturation;
    shape = ratio / $pow(1.0 + $pow(ratio < 0.0 ? -ratio : ratio, p[M1_KNEE]), 1.0 / p[M1_KNEE]);
    return p[M1_BETA] * overdrive * overdrive / (1.0 + p[M1_THETA] * overdrive) *
           (1.0 + p[M1_CLM] * vds) * shape;
  endfunction

  // PI NETWORK
  // Drain impedance and drain-current to load-voltage transimpedance at harmonic k.
  real zd_re [1:3], zd_im [1:3], zt_re [1:3], zt_im [1:3];

  task automatic solve_network();
    real omega, shunt_re, shunt_im, branch_re, branch_im, y_re, y_im, inv_re, inv_im, magnitude;
    real ratio_re, ratio_im;
    int k;
    for (k = 1; k <= 3; k++) begin
      omega = 2.0 * PI * p[F0] * k;
      // load parallel Cp
      magnitude = 1.0 + (omega * p[NET_CP] * p[LOAD]) ** 2;
      shunt_re = p[LOAD] / magnitude;
      shunt_im = -omega * p[NET_CP] * p[LOAD] * p[LOAD] / magnitude;
      // Cs in series
      branch_re = shunt_re;
      branch_im = shunt_im - 1.0 / (omega * p[NET_CS]);
      magnitude = branch_re * branch_re + branch_im * branch_im;
      inv_re = branch_re / magnitude;
      inv_im = -branch_im / magnitude;
      // drain admittance
      y_re = p[NET_G] + inv_re;
      y_im = omega * p[NET_CD] - 1.0 / (omega * p[NET_L]) + inv_im;
      magnitude = y_re * y_re + y_im * y_im;
      zd_re[k] = y_re / magnitude;
      zd_im[k] = -y_im / magnitude;
      // shunt over branch divides the drain voltage onto the load
      ratio_re = (shunt_re * branch_re + shunt_im * branch_im) / (branch_re * branch_re + branch_im * branch_im);
      ratio_im = (shunt_im * branch_re - shunt_re * branch_im) / (branch_re * branch_re + branch_im * branch_im);
      zt_re[k] = zd_re[k] * ratio_re - zd_im[k] * ratio_im;
      zt_im[k] = zd_re[k] * ratio_im + zd_im[k] * ratio_re;
    end
  endtask

  // ONE CODE
  // The gate waveform is the driver run's, with its second and third harmonic. The drain
  // voltage is VDD less the network's response to the drain current harmonics, solved by
  // relaxed fixed-point iteration.
  real table_pout [0:31], table_h2 [0:31], table_h3 [0:31], table_supply [0:31], table_efficiency [0:31];
  real table_vgb [0:31], table_vga [0:31];

  task automatic solve_code(input int code_value);
    real theta [0:SAMPLES-1];
    real vgate [0:SAMPLES-1];
    real vdrain, current, vgb, vga, mean;
    real v_re [1:3], v_im [1:3], i_re [1:3], i_im [1:3], next_re, next_im, change, out_re, out_im;
    real out_power [1:3];
    int n, k, iteration;

    vgb = gate_bias(code_value);
    vga = p[VGA] + p[VGA_SLOPE] * (vgb - p[VGB_REF]);
    for (n = 0; n < SAMPLES; n++) begin
      theta[n] = 2.0 * PI * (n + 0.5) / SAMPLES;
      vgate[n] = vgb + vga * ($cos(theta[n]) +
                 p[GATE_H2_RATIO] * $cos(2.0 * theta[n] + p[GATE_H2_PHASE]) +
                 p[GATE_H3_RATIO] * $cos(3.0 * theta[n] + p[GATE_H3_PHASE]));
    end
    for (k = 1; k <= 3; k++) begin
      v_re[k] = 0.0;
      v_im[k] = 0.0;
    end

    iteration = 0;
    change = 1.0;
    while (change > DRAIN_TOLERANCE) begin
      if (iteration == DRAIN_ITERATIONS)
        $fatal(1, "pa_model: drain voltage did not converge at code %0d", code_value);
      iteration++;
      mean = 0.0;
      for (k = 1; k <= 3; k++) begin
        i_re[k] = 0.0;
        i_im[k] = 0.0;
      end
      for (n = 0; n < SAMPLES; n++) begin
        vdrain = p[VDD];
        for (k = 1; k <= 3; k++)
          vdrain += v_re[k] * $cos(k * theta[n]) - v_im[k] * $sin(k * theta[n]);
        current = drain_current(vgate[n], vdrain);
        mean += current / SAMPLES;
        for (k = 1; k <= 3; k++) begin
          i_re[k] += 2.0 / SAMPLES * current * $cos(k * theta[n]);
          i_im[k] -= 2.0 / SAMPLES * current * $sin(k * theta[n]);
        end
      end
      change = 0.0;
      for (k = 1; k <= 3; k++) begin
        next_re = -(zd_re[k] * i_re[k] - zd_im[k] * i_im[k]);
        next_im = -(zd_re[k] * i_im[k] + zd_im[k] * i_re[k]);
        change = change + (next_re - v_re[k]) ** 2 + (next_im - v_im[k]) ** 2;
        v_re[k] += RELAXATION * (next_re - v_re[k]);
        v_im[k] += RELAXATION * (next_im - v_im[k]);
      end
      change = $sqrt(change);
    end

    for (k = 1; k <= 3; k++) begin
      out_re = zt_re[k] * i_re[k] - zt_im[k] * i_im[k];
      out_im = zt_re[k] * i_im[k] + zt_im[k] * i_re[k];
      out_power[k] = (out_re * out_re + out_im * out_im) / (2.0 * p[LOAD]);
      if (out_power[k] < 1e-30) out_power[k] = 1e-30;  // keeps the logarithms finite
    end
    table_vgb[code_value] = vgb;
    table_vga[code_value] = vga;
    table_pout[code_value] = 10.0 * $log10(out_power[1] / 1e-3);
    table_h2[code_value] = 10.0 * $log10(out_power[2] / out_power[1]);
    table_h3[code_value] = 10.0 * $log10(out_power[3] / out_power[1]);
    table_supply[code_value] = p[VDD] * (mean + p[DRIVER_CURRENT] + p[DRIVER_SLOPE] * (vgb - p[VGB_REF])) * 1e3;
    table_efficiency[code_value] = 100.0 * out_power[1] * 1e3 / table_supply[code_value];
  endtask

  // TABLE AT TIME ZERO
  bit ready = 0;

  initial begin : build
    int code_value;
    read_parameters();
    ut = BOLTZMANN * (p[TEMP] + 273.15) / CHARGE;
    solve_network();
    for (code_value = 0; code_value < 32; code_value++) solve_code(code_value);
    ready = 1;
  end

  // OUTPUTS
  // A code, en or carrier reaches the outputs settle_s after it changes, as the gate bias
  // settles through R_B. en or carrier falling turns the outputs off at once. The detector
  // here trips exactly at the trip level. Its threshold error is budgeted by its own rows
  // (threshold_error and threshold_sigma), not by this model.
  // A bench may move trip_dbm between cases, and the comparator output follows at once.
  logic [4:0] settled_code;
  logic       settled_on;

  always @(code or ready) if (ready) settled_code <= #(p[SETTLE] * 1e9) code;
  always @(en or carrier or ready) if (ready) settled_on <= #(p[SETTLE] * 1e9) (en === 1'b1 && carrier === 1'b1);

  always @(settled_code or settled_on or en or carrier or ready or trip_dbm) begin
    if (ready && settled_on === 1'b1 && en === 1'b1 && carrier === 1'b1 && !$isunknown(settled_code)) begin
      pout_dbm = table_pout[settled_code];
      h2_dbc = table_h2[settled_code];
      h3_dbc = table_h3[settled_code];
      supply_mw = table_supply[settled_code];
      efficiency_pct = table_efficiency[settled_code];
      above = pout_dbm > trip_dbm;
    end else begin
      pout_dbm = OFF_DBM;
      h2_dbc = 0.0;
      h3_dbc = 0.0;
      supply_mw = 0.0;
      efficiency_pct = 0.0;
      above = 1'b0;
    end
  end

endmodule
