// babreg behavioural model
`timescale 1ns / 1ps

module babreg_model #(
    parameter string PARAMS     = "",   // parameter file written by a bench; "" keeps the typical values in this file
    parameter real   CMP_OFFSET = 0.0,  // comparator input offset, V: cmp = 1 when vout > vtrim + CMP_OFFSET
    parameter bit    ENHANCER   = 1'b1  // 0 removes the enhancer's output currents
) (
    input  real        vin,
    input  real        vref,
    input  real        vtrim,
    input  real        iload,      // A
    input  real        gload,      // S, resistive load beside iload (a short is 1 S)
    input  logic [4:0] div_code,   // divider code from the trim logic (not the fuse encoding)
    input  logic       strobe,     // comparator strobe, decision taken on the rising edge
    input  logic       pd,         // power-down, high discharges VOUT
    output real        vout,
    output logic       cmp,        // held between strobes, as the cell's set-reset latch holds it
    output logic       pgood       // power-good, VOUT above pg_rise of its target once VREF is present
);

  localparam real PI = 3.14159265358979;
  localparam real STEP_NS = 1.0;
  localparam real DT = STEP_NS * 1e-9;
  localparam int  MAX_VSG = 128;
  localparam int  MAX_VSD = 64;
  localparam int  MAX_CGATE = 32;
  localparam int  MAX_BOOST = 32;
  localparam int  MAX_LIMIT = 64;

  // Typical values, tt, 27 C, VIN 1.7 V, extracted core with the other blocks as
  // schematics, from the block decks of benches/model_step:
  //   signoff sim signoff/babreg.toml model_step --corner tt
  // The divider ratios and string resistance are those of cells/gen_divider.py.

  // error amplifier
  real ea_gm        = 0.0001323;  // S, VFB - VR1 to GATE current
  real ea_imax_up   = 1.571e-05;  // A, into GATE with the pair fully steered
  real ea_imax_down = 1.496e-05;  // A, out of GATE
  real ea_ro        = 2.905e+07;  // ohm at GATE
  real ea_v0        = 1.216;      // V, GATE where the output current is zero
  real ea_pole1     = 5.111e+06;  // Hz
  real ea_pole2     = 5.111e+06;  // Hz

  // gate node and compensation
  real gate_cap     = 2.473e-13;  // F, amplifier, enhancer and wiring on GATE
  real comp_cap     = 6.965e-12;  // F, Cc, the GATE-VOUT branch as series R and C at 10 MHz (Cz across Rz folded in)
  real comp_res     = 4782.0;     // ohm, Rz, from the same fit

  // pass device, EKV law unless a table is read
  real pass_ispec   = 0.001202;   // A
  real pass_vt      = 0.76;       // V
  real pass_n       = 2.16;
  real pass_lambda  = 1.45;       // 1/V
  real pass_ut      = 0.02585;    // V
  real pass_cgate0  = 1e-12;      // F, gate capacitance with no table

  // rail
  real rail_cap     = 9.999e-11;  // F, four MIM units
  real out_cap      = 5.045e-13;  // F, C3 and wiring of the core on VOUT
  real div_res      = 1.5e5;      // ohm, divider string

  // enhancer high-pass, VOUT to VH
  real hp_gain      = 0.8944;
  real hp_tau       = 7.308e-07;  // s

  // pull-down branch, M10
  real down_margin  = 0.03258;    // V of VH fall before 1 uA
  real down_gain    = 0.0006736;  // A/V beyond the margin
  real down_imax    = 2.631e-05;  // A
  real down_tau     = 3.352e-09;  // s
  real down_charge  = 3.551e-13;  // A s of drive before the output conducts

  // pull-up branch, M8
  real up_margin    = 0.03663;    // V of VH rise before 1 uA
  real up_gain      = 0.0004727;  // A/V
  real up_imax      = 0.0001332;  // A
  real up_tau       = 6.704e-09;  // s
  real up_charge    = 8.187e-13;  // A s
  real boost_tau    = 3.16e-08;   // s, enhancer amplifier
  real boost_max    = 2.3;        // pull-down gain added at full droop, without a table
  real boost_slope  = 7.4;        // 1/V of droop, without a table

  // power-down and wake-up
  // The bias delay and the discharge switch come from the bias cell and the
  // pass cell alone, each a schematic, in the same model_step run at tt. The
  // hold margin is the design value of the enhancer cell's HOLD branch.
  real bias_delay   = 6.931e-07;  // s, PD falling to IB_EA within 10 % of its running value
  real dis_res      = 429.4;      // ohm, discharge switch at 50 mV of VOUT
  real dis_imax     = 0.0008557;  // A, discharge switch saturated
  real up_hold      = 0.05;       // V of VOUT below its target that holds the pull-up branch off

  // current limit
  // The held current against VOUT comes from the macro with VOUT forced, swept
  // in DC, which holds the amplifier's full pull-down against the limit. The
  // limit pulls GATE up by lim_gain of the pass current above it. Its design
  // value is the pair's full tail (1/1300 of the load) times the 8 to 1 of its
  // mirrors onto GATE, reached over the 100 mV of pair input that 3.2 mA of pass
  // current gives across the trip resistor.
  real lim_gain     = 0.045;      // A of GATE pull-up per A of excess pass current, design value
  real lim_hold0    = 0.02279;    // A, held current at 0 V of VOUT with no table

  // power-good
  // PGOOD rises once VFB has stood above pg_rise of VR1 for pg_delay, with the
  // reference settled, and falls once VFB has stood below pg_fall of VR1 for
  // pg_delay_fall. The reference counts as settled while VR1 through the block's RC
  // stands pg_settle_margin above the threshold, which a reference still
  // ramping or absent never does. Power-down clears PGOOD at once and sets the
  // slow copy of VR1 to VR1.
  real pg_rise          = 0.9207;    // VFB over VR1 that sets the comparator
  real pg_fall          = 0.8946;    // VFB over VR1 that clears it
  real pg_delay         = 1.055e-06; // s, comparator decision to PGOOD rising
  real pg_delay_fall    = 1.39e-06;  // s, comparator decision to PGOOD falling
  real pg_settle_tau    = 2e-06;     // s, RC of the slow copy of VR1, design value (1 Mohm, 2 pF)
  real pg_settle_margin = 0.02311;   // V, slow copy above the threshold

  // reference and divider
  real fb_tau       = 2.036e-07;  // s, VOUT to VFB through the string and the pair's gates
  real fb1_tau      = 1.394e-07;  // s, VOUT to VFB1
  real ref_ratio    = 5.0 / 6.0;  // VR1 over VREF
  real bank_b_gain  = 1.2;        // VFB1 over VFB
  real div_ratio[0:31];

  // tables read from the parameter file
  int  pass_nvsg = 0;
  int  pass_nvsd = 0;
  real pass_vsg0, pass_vsg_step, pass_vsd0, pass_vsd_step;
  real pass_table[0:MAX_VSG*MAX_VSD-1];
  int  cgate_n = 0;
  real cgate_vsg0, cgate_vsg_step;
  real cgate_table[0:MAX_CGATE-1];
  int  boost_n = 0;
  real boost_step;
  real boost_table[0:MAX_BOOST-1];
  int  lim_n = 0;
  real lim_vout0, lim_vout_step;
  real lim_table[0:MAX_LIMIT-1];

  // per-step factors of the first-order lags
  real lag_pole1, lag_pole2, decay_hp, lag_boost, lag_down, lag_up, decay_down, decay_up, lag_fb, lag_fb1;

  // state
  logic [4:0] last_code = 5'd15;
  logic last_pd = 1'b0;
  realtime wake_at = 0.0;
  real vfb, vfb1, vg, vcc, vh, dvout, i_pole1, i_pole2, i_down, i_up, x_down, x_up, gain_down;
  real vsg, vsd, ipass, gm_pass, gds_pass;
  bit  pg_state = 1'b0;
  real vr1_slow = 0.0;
  realtime pg_since = 0.0;

  // one table entry, which must be a finite number
  task read_value(input int fd, input string list, input int index, output real value);
    if ($fscanf(fd, "%f", value) != 1 || value != value || value > 1e30 || value < -1e30)
      $fatal(1, "babreg_model: entry %0d of %s unread", index, list);
  endtask

  // parameter file
  task read_params(input string path);
    int fd, k, count;
    string name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "babreg_model: cannot open %s", path);
    while ($fscanf(fd, "%s", name) == 1) begin
      if (name == "pass_table") begin
        if ($fscanf(fd, "%d %d %f %f %f %f", pass_nvsg, pass_nvsd, pass_vsg0, pass_vsg_step,
                    pass_vsd0, pass_vsd_step) != 6) $fatal(1, "babreg_model: pass table header unread");
        if (pass_nvsg > MAX_VSG || pass_nvsd > MAX_VSD) $fatal(1, "babreg_model: pass table too large");
        for (k = 0; k < pass_nvsg * pass_nvsd; k++) read_value(fd, name, k, pass_table[k]);
      end else if (name == "cgate_table") begin
        if ($fscanf(fd, "%d %f %f", cgate_n, cgate_vsg0, cgate_vsg_step) != 3)
          $fatal(1, "babreg_model: gate capacitance table header unread");
        if (cgate_n > MAX_CGATE) $fatal(1, "babreg_model: gate capacitance table too large");
        for (k = 0; k < cgate_n; k++) read_value(fd, name, k, cgate_table[k]);
      end else if (name == "boost_table") begin
        if ($fscanf(fd, "%d %f", boost_n, boost_step) != 2) $fatal(1, "babreg_model: boost table header unread");
        if (boost_n > MAX_BOOST) $fatal(1, "babreg_model: boost table too large");
        for (k = 0; k < boost_n; k++) read_value(fd, name, k, boost_table[k]);
      end else if (name == "lim_table") begin
        if ($fscanf(fd, "%d %f %f", lim_n, lim_vout0, lim_vout_step) != 3)
          $fatal(1, "babreg_model: limit table header unread");
        if (lim_n > MAX_LIMIT) $fatal(1, "babreg_model: limit table too large");
        for (k = 0; k < lim_n; k++) read_value(fd, name, k, lim_table[k]);
      end else if (name == "div_ratio") begin
        if ($fscanf(fd, "%d", count) != 1) $fatal(1, "babreg_model: div_ratio count unread");
        if (count != 32) $fatal(1, "babreg_model: div_ratio needs 32 codes");
        for (k = 0; k < count; k++) read_value(fd, name, k, div_ratio[k]);
      end else begin
        if ($fscanf(fd, "%f", value) != 1) $fatal(1, "babreg_model: no value for %s", name);
        if (name == "ea_gm") ea_gm = value;
        else if (name == "ea_imax_up") ea_imax_up = value;
        else if (name == "ea_imax_down") ea_imax_down = value;
        else if (name == "ea_ro") ea_ro = value;
        else if (name == "ea_v0") ea_v0 = value;
        else if (name == "ea_pole1") ea_pole1 = value;
        else if (name == "ea_pole2") ea_pole2 = value;
        else if (name == "gate_cap") gate_cap = value;
        else if (name == "comp_cap") comp_cap = value;
        else if (name == "comp_res") comp_res = value;
        else if (name == "rail_cap") rail_cap = value;
        else if (name == "out_cap") out_cap = value;
        else if (name == "div_res") div_res = value;
        else if (name == "hp_gain") hp_gain = value;
        else if (name == "hp_tau") hp_tau = value;
        else if (name == "down_margin") down_margin = value;
        else if (name == "down_gain") down_gain = value;
        else if (name == "down_imax") down_imax = value;
        else if (name == "down_tau") down_tau = value;
        else if (name == "up_margin") up_margin = value;
        else if (name == "up_gain") up_gain = value;
        else if (name == "up_imax") up_imax = value;
        else if (name == "up_tau") up_tau = value;
        else if (name == "down_charge") down_charge = value;
        else if (name == "up_charge") up_charge = value;
        else if (name == "boost_tau") boost_tau = value;
        else if (name == "ref_ratio") ref_ratio = value;
        else if (name == "fb_tau") fb_tau = value;
        else if (name == "fb1_tau") fb1_tau = value;
        else if (name == "bank_b_gain") bank_b_gain = value;
        else if (name == "pass_ispec") pass_ispec = value;
        else if (name == "pass_vt") pass_vt = value;
        else if (name == "pass_n") pass_n = value;
        else if (name == "pass_lambda") pass_lambda = value;
        else if (name == "pass_cgate0") pass_cgate0 = value;
        else if (name == "bias_delay") bias_delay = value;
        else if (name == "dis_res") dis_res = value;
        else if (name == "dis_imax") dis_imax = value;
        else if (name == "up_hold") up_hold = value;
        else if (name == "lim_gain") lim_gain = value;
        else if (name == "lim_hold0") lim_hold0 = value;
        else if (name == "pg_rise") pg_rise = value;
        else if (name == "pg_fall") pg_fall = value;
        else if (name == "pg_delay") pg_delay = value;
        else if (name == "pg_delay_fall") pg_delay_fall = value;
        else if (name == "pg_settle_tau") pg_settle_tau = value;
        else if (name == "pg_settle_margin") pg_settle_margin = value;
        else $fatal(1, "babreg_model: unknown parameter %s", name);
      end
    end
    $fclose(fd);
  endtask

  // linear interpolation on a uniform grid
  function real interpolate(input real position, input real below, input real above);
    return below + (position - $floor(position)) * (above - below);
  endfunction

  // EKV interpolation: F(x) = ln^2(1 + e^x), with its slope
  task softplus_squared(input real x, output real value, output real slope);
    real e, y;
    e = (x > 30.0) ? 0.0 : $exp(x);
    y = (x > 30.0) ? x : $ln(1.0 + e);
    value = y * y;
    slope = (x > 30.0) ? 2.0 * x : 2.0 * y * e / (1.0 + e);
  endtask

  // pass current with its slopes against VSG and VSD
  task pass_device(input real source_gate, input real source_drain,
                   output real current, output real gm, output real gds);
    real u, w, i00, i10, i01, i11;
    int j, k;
    if (pass_nvsg > 1 && pass_nvsd > 1) begin
      u = (source_gate - pass_vsg0) / pass_vsg_step;
      w = (source_drain - pass_vsd0) / pass_vsd_step;
      j = int'($floor(u));
      k = int'($floor(w));
      if (j < 0) j = 0;
      if (j > pass_nvsg - 2) j = pass_nvsg - 2;
      if (k < 0) k = 0;
      if (k > pass_nvsd - 2) k = pass_nvsd - 2;
      u = u - j;
      w = w - k;
      i00 = pass_table[k*pass_nvsg + j];
      i10 = pass_table[k*pass_nvsg + j + 1];
      i01 = pass_table[(k+1)*pass_nvsg + j];
      i11 = pass_table[(k+1)*pass_nvsg + j + 1];
      current = (1-u)*(1-w)*i00 + u*(1-w)*i10 + (1-u)*w*i01 + u*w*i11;
      gm  = ((1-w)*(i10 - i00) + w*(i11 - i01)) / pass_vsg_step;
      gds = ((1-u)*(i01 - i00) + u*(i11 - i10)) / pass_vsd_step;
    end else begin
      pass_ekv(source_gate, source_drain, current, gm, gds);
    end
  endtask

  task pass_ekv(input real source_gate, input real source_drain,
                output real current, output real gm, output real gds);
    real scale, forward, forward_slope, reverse, reverse_slope, clm;
    scale = 2.0 * pass_n * pass_ut;
    softplus_squared((source_gate - pass_vt) / scale, forward, forward_slope);
    softplus_squared((source_gate - pass_vt - pass_n * source_drain) / scale, reverse, reverse_slope);
    clm = 1.0 + pass_lambda * source_drain;
    current = pass_ispec * (forward - reverse) * clm;
    gm = pass_ispec * (forward_slope - reverse_slope) / scale * clm;
    gds = pass_ispec * (reverse_slope * pass_n / scale * clm + (forward - reverse) * pass_lambda);
  endtask

  function real pass_gate_cap(input real source_gate);
    real position;
    int k;
    if (cgate_n < 2) return pass_cgate0;
    position = (source_gate - cgate_vsg0) / cgate_vsg_step;
    if (position <= 0.0) return cgate_table[0];
    if (position >= cgate_n - 1) return cgate_table[cgate_n-1];
    k = int'($floor(position));
    return interpolate(position, cgate_table[k], cgate_table[k+1]);
  endfunction

  // amplifier output current, limited by its tail in either direction
  function real ea_drive(input real vd);
    if (vd >= 0.0) return ea_imax_up * $tanh(ea_gm * vd / ea_imax_up);
    return ea_imax_down * $tanh(ea_gm * vd / ea_imax_down);
  endfunction

  // enhancer branch: nothing within the rest margin, then gain, limited at imax
  function real branch(input real excursion, input real margin, input real gain,
                       input real imax);
    if (excursion <= margin) return 0.0;
    return imax * $tanh(gain * (excursion - margin) / imax);
  endfunction

  // An output device conducts only once the drive has charged its gate (X or Y)
  // past threshold, which gives the branch its dead time. Expressed as the
  // drive's charge, the threshold is the same for a step and a ramp of VH.
  task gate_charge(input real drive, input real threshold, input real decay, inout real charge);
    if (drive > 0.0) charge = (charge + drive * DT > threshold) ? threshold : charge + drive * DT;
    else charge = charge * decay;
  endtask

  // pull-down gain from the enhancer amplifier, against the droop of VFB1 below VREF
  function real boost(input real droop);
    real position;
    int k;
    if (boost_n < 2) return 1.0 + boost_max * $tanh(boost_slope * (droop > 0.0 ? droop : 0.0));
    position = droop / boost_step;
    if (position <= 0.0) return boost_table[0];
    if (position >= boost_n - 1) return boost_table[boost_n-1];
    k = int'($floor(position));
    return interpolate(position, boost_table[k], boost_table[k+1]);
  endfunction

  // held current of the limit at this VOUT
  function real limit_current(input real v);
    real position;
    int k;
    if (lim_n < 2) return lim_hold0;
    position = (v - lim_vout0) / lim_vout_step;
    if (position <= 0.0) return lim_table[0];
    if (position >= lim_n - 1) return lim_table[lim_n-1];
    k = int'($floor(position));
    return interpolate(position, lim_table[k], lim_table[k+1]);
  endfunction

  // An unknown code, as before the logic's reset, keeps the last known one.
  always @(div_code) if (!$isunknown(div_code)) last_code = div_code;

  function real ratio();
    return div_ratio[last_code];
  endfunction

  // DC operating point for the present code, load and supply
  task settle_at_rest();
    real target, low, high, vd, current, gm, gds;
    int k;
    if (!$isunknown(div_code)) last_code = div_code;
    vd = 0.0;
    for (k = 0; k < 4; k++) begin
      vout = (ref_ratio * vref + vd) / ratio();
      target = iload + vout * gload + vout / div_res;
      low = 0.0;
      high = vin;
      repeat (60) begin
        pass_device(0.5 * (low + high), vin - vout, current, gm, gds);
        if (current < target) low = 0.5 * (low + high);
        else high = 0.5 * (low + high);
      end
      vg = vin - 0.5 * (low + high);
      vd = (vg - ea_v0) / ea_ro / ea_gm;
    end
    vfb = ratio() * vout;
    vfb1 = bank_b_gain * vfb;
    vr1_slow = ref_ratio * vref;
    rest_drives();
    i_pole1 = ea_drive(vd);
    i_pole2 = i_pole1;
    vcc = vg - vout;
    vh = 0.0;
    dvout = 0.0;
  endtask

  // one time step
  // GATE, Cc with Rz and VOUT are integrated by backward Euler with the pass
  // device linearised at the last step, because the Rz branch and the pass
  // output conductance have time constants of a few nanoseconds.
  task advance();
    real vr1, beta, vd, i_ea, i_sre, target_down, target_up;
    real c_gate, c_out, gz, e0, i_gate, i_out, a11, a12, a21, a22, det, dg, dv, i_z;
    bit  biased;

    // feedback taps and high-pass
    vr1 = ref_ratio * vref;
    beta = ratio();
    vfb += (beta * vout - vfb) * lag_fb;
    vfb1 += (bank_b_gain * beta * vout - vfb1) * lag_fb1;
    vh = (vh + hp_gain * dvout) * decay_hp;

    // amplifier, silent until the bias has restarted
    biased = ($realtime >= wake_at);
    if (biased) begin
      vd = vfb - vr1;
      i_pole1 += (ea_drive(vd) - i_pole1) * lag_pole1;
      i_pole2 += (i_pole1 - i_pole2) * lag_pole2;
      i_ea = i_pole2 - (vg - ea_v0) / ea_ro;
    end else begin
      rest_drives();
      i_ea = 0.0;
    end

    // enhancer branches
    // The pull-up branch is held off while VOUT is more than up_hold below its
    // target, as the cell holds it, so that a rising VOUT on a wake-up is not
    // taken for an overshoot.
    if (ENHANCER && biased) begin
      gain_down += (boost(vref - vfb1) - gain_down) * lag_boost;
      target_down = gain_down * branch(-vh, down_margin, down_gain, down_imax);
      target_up = branch(vh, up_margin, up_gain, up_imax);
      if (vref - vfb1 > up_hold * bank_b_gain * beta) target_up = 0.0;
      gate_charge(target_down, down_charge, decay_down, x_down);
      gate_charge(target_up, up_charge, decay_up, x_up);
      i_down += ((x_down >= down_charge ? target_down : 0.0) - i_down) * lag_down;
      i_up += ((x_up >= up_charge ? target_up : 0.0) - i_up) * lag_up;
      i_sre = i_up - i_down;
    end else begin
      i_sre = 0.0;
    end

    // pass device at the last step
    vsg = vin - vg;
    vsd = vin - vout;
    pass_device(vsg, vsd, ipass, gm_pass, gds_pass);

    // gate and rail
    c_gate = gate_cap + pass_gate_cap(vsg);
    c_out = rail_cap + out_cap;
    gz = 1.0 / (comp_res + DT / comp_cap);
    e0 = vg - vout - vcc;
    i_gate = i_ea + i_sre;
    if (ipass > limit_current(vout)) i_gate += lim_gain * (ipass - limit_current(vout));
    i_out = ipass - iload - vout * gload - vout / div_res;
    a11 = c_gate / DT + gz;
    a12 = -gz;
    a21 = gm_pass - gz;
    a22 = c_out / DT + gds_pass + gload + gz;
    det = a11 * a22 - a12 * a21;
    dg = ((i_gate - gz * e0) * a22 - a12 * (i_out + gz * e0)) / det;
    dv = (a11 * (i_out + gz * e0) - a21 * (i_gate - gz * e0)) / det;

    // An unpowered load draws nothing, so VOUT stops at 0 V.
    if (vout + dv < 0.0) begin
      dv = -vout;
      dg = (i_gate - gz * e0 - a12 * dv) / a11;
    end

    i_z = gz * (e0 + dg - dv);
    vcc += DT * i_z / comp_cap;
    vg += dg;
    vout += dv;
    dvout = dv;
  endtask

  // amplifier and enhancer outputs at zero, as with no bias
  task rest_drives();
    i_pole1 = 0.0;
    i_pole2 = 0.0;
    i_down = 0.0;
    i_up = 0.0;
    x_down = 0.0;
    x_up = 0.0;
    gain_down = 1.0;
  endtask

  // one time step in power-down
  // GATE is pulled to VIN and VOUT falls through the discharge switch, a
  // resistance at low VOUT that saturates at dis_imax.
  task power_down();
    real c_out, beta, i_dis, g_dis, dv;
    beta = ratio();
    vfb += (beta * vout - vfb) * lag_fb;
    vfb1 += (bank_b_gain * beta * vout - vfb1) * lag_fb1;
    vh = (vh + hp_gain * dvout) * decay_hp;
    rest_drives();

    vg = vin;
    vsg = 0.0;
    vsd = vin - vout;
    pass_device(vsg, vsd, ipass, gm_pass, gds_pass);
    i_dis = dis_imax * $tanh(vout / (dis_res * dis_imax));
    g_dis = (1.0 - (i_dis / dis_imax) * (i_dis / dis_imax)) / dis_res;
    c_out = rail_cap + out_cap;
    dv = DT * (ipass - iload - vout * gload - vout / div_res - i_dis) / (c_out + DT * (g_dis + gds_pass + gload + 1.0 / div_res));
    if (vout + dv < 0.0) dv = -vout;
    vout += dv;
    dvout = dv;
    vcc = vg - vout;
  endtask

  // powered-down rest: VOUT discharged, GATE at VIN
  task settle_powered_down();
    if (!$isunknown(div_code)) last_code = div_code;
    vout = 0.0;
    vg = vin;
    vcc = vin;
    vfb = 0.0;
    vfb1 = 0.0;
    vr1_slow = ref_ratio * vref;
    vh = 0.0;
    dvout = 0.0;
    rest_drives();
  endtask

  // The bias restarts bias_delay after PD falls, and nothing moves before.
  always @(pd) begin
    if (last_pd === 1'b1 && pd === 1'b0) wake_at = $realtime + bias_delay * 1e9;
    last_pd = pd;
  end

  initial begin
    // divider ratios of the design, VFB over VOUT, then the file
    for (int code = 0; code < 32; code++)
      div_ratio[code] = 0.5 / (1.0 - 0.00375 * (15 - code));
    if (PARAMS != "") read_params(PARAMS);

    // lag factors for the fixed step
    lag_pole1 = 1.0 - $exp(-2.0 * PI * ea_pole1 * DT);
    lag_pole2 = 1.0 - $exp(-2.0 * PI * ea_pole2 * DT);
    decay_hp = $exp(-DT / hp_tau);
    lag_boost = 1.0 - $exp(-DT / boost_tau);
    decay_down = $exp(-DT / down_tau);
    decay_up = $exp(-DT / up_tau);
    lag_down = 1.0 - decay_down;
    lag_up = 1.0 - decay_up;
    lag_fb = 1.0 - $exp(-DT / fb_tau);
    lag_fb1 = 1.0 - $exp(-DT / fb1_tau);

    // start at rest once the inputs are driven, then step
    cmp = 1'b0;
    pgood = 1'b0;
    vout = 0.0;
    #(STEP_NS);
    if (pd === 1'b1) settle_powered_down();
    else settle_at_rest();
    forever #(STEP_NS) begin
      if (pd === 1'b1) power_down();
      else advance();
      power_good();
    end
  end

  // power-good: a decision that must hold for pg_delay, cleared by power-down
  task power_good();
    bit settled, above, below, decision;
    real vr1;
    vr1 = ref_ratio * vref;
    if (pd === 1'b1) vr1_slow = vr1;
    else vr1_slow += (vr1 - vr1_slow) * (1.0 - $exp(-DT / pg_settle_tau));
    settled = (vr1_slow > pg_rise * vr1 + pg_settle_margin);
    above = (vfb > pg_rise * vr1) && settled;
    below = (vfb < pg_fall * vr1) || !settled;
    decision = above ? 1'b1 : (below ? 1'b0 : pg_state);
    if (pd === 1'b1) begin
      pg_state = 1'b0;
      pg_since = $realtime;
      pgood = 1'b0;
    end else begin
      if (decision != pg_state) begin
        pg_state = decision;
        pg_since = $realtime;
      end
      if ($realtime - pg_since >= (pg_state ? pg_delay : pg_delay_fall) * 1e9) pgood = pg_state;
    end
  endtask

  // comparator with its offset
  always @(posedge strobe) cmp <= (vout > vtrim + CMP_OFFSET);

endmodule
