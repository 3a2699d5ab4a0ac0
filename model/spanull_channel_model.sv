`timescale 1ns / 1ps

module spanull_channel_model #(
  parameter real vdd        = 1.8,     // supply, V
  parameter real fe_gain    = 1.54e-3, // front-end differential output peak per fF of dC at the 0.8 V carrier, V/fF
  parameter real fe_hp_hz   = 0.2,     // front end's DC high-pass from the pseudo-resistors, Hz
  parameter real mult_a     = 0.6,     // multiplier: up - un = mult_a * tanh(vin / mult_vs) * sign(reference), V
  parameter real mult_vs    = 0.07,    // multiplier curvature scale at the signal input, V
  parameter real mult_chop  = 0.7,     // share of the conversion that reaches up - un at the carrier
  parameter real lp_hz      = 2400.0,  // low-pass corner, Hz
  parameter real kc         = 0.1,     // correction at the signal input per volt of corp - corn, V/V
  parameter real comp_fast  = 5.0e4,   // d(corp - corn)/dt per volt of demodulated up - un, fast mode, 1/s
  parameter real comp_track = 5.0,     // the same in track mode, 1/s
  parameter real comp_null  = 0.0,     // demodulated up - un at which the fast loop settles, V
  parameter real comp_range = 0.25,    // compensator input: rate * comp_range * tanh(x / comp_range)
  parameter real corr_limit = 0.6,     // |corp - corn| limit, V
  parameter real comp_share = 0.89,    // integrator capacitance over that of corp and corn together
  parameter real corn_tau   = 9.0e-6,  // corn's return to its rest once zero falls, s
  parameter real off_start  = 0.0,     // correction that corp's level would leave, as zero rises in power-down, V
  parameter real off_level  = 0.0,     // the same, approached in power-down with zero high, V
  parameter real off_tau    = 8.0e-5,  // time constant of that approach, s
  parameter real loop_sign  = -1.0,    // sign of the loop around the signal input, -1 where the correction opposes the imbalance
  parameter real buf_gain   = 2.1,     // buffer gain from the low-pass output (differential) to out
  parameter real buf_low    = 0.02,    // buffer output limits, V
  parameter real buf_high   = 1.78,
  parameter real dt_ns      = 250.0,   // model time step, ns
  parameter real carrier_hz = 1.0e5    // carrier and reference frequency, Hz
) (
  input  logic refclk,
  input  logic bias_en, zero, reset, fast, park,
  input  real  dc_ff,
  input  real  offset_v,
  output real  out_v,
  output real  corr_v
);

  localparam real PI = 3.14159265358979323846;

  // run-time settings
  // Each starts at its parameter. A testbench may overwrite any of them through a hierarchical
  // reference at time 0 (spanull_model_tb does so from plusargs), because Icarus cannot set a
  // parameter at run time.
  real vdd_now        = vdd;
  real fe_gain_now    = fe_gain;
  real fe_hp_hz_now   = fe_hp_hz;
  real mult_a_now     = mult_a;
  real mult_vs_now    = mult_vs;
  real mult_chop_now  = mult_chop;
  real lp_hz_now      = lp_hz;
  real kc_now         = kc;
  real comp_fast_now  = comp_fast;
  real comp_track_now = comp_track;
  real comp_null_now  = comp_null;
  real comp_range_now = comp_range;
  real corr_limit_now = corr_limit;
  real comp_share_now = comp_share;
  real corn_tau_now   = corn_tau;
  real off_start_now  = off_start;
  real off_level_now  = off_level;
  real off_tau_now    = off_tau;
  real loop_sign_now  = loop_sign;
  real buf_gain_now   = buf_gain;
  real buf_low_now    = buf_low;
  real buf_high_now   = buf_high;
  real dt_ns_now      = dt_ns;
  real carrier_hz_now = carrier_hz;

  // block states
  real reference = -1.0;
  real carrier   = 0.0;
  real fe_in     = 0.0;
  real fe_next   = 0.0;
  real v_fe      = 0.0;
  real vin       = 0.0;
  real u         = 0.0;
  real up_un     = 0.0;
  real drive     = 0.0;
  real shared    = 0.0;
  real lowpass   = 0.0;
  real last_rise = 0.0;

  // step constants, set once the run-time settings are final
  real dt, omega, carrier_mean, hp_gain, lp_step, corn_step, share_leak, off_step;

  initial begin
    out_v  = vdd / 2.0;
    corr_v = 0.0;
  end

  always @(posedge refclk) last_rise = $realtime;

  // Each step runs from one multiple of dt_ns to the next and is evaluated at its centre, so the
  // reference is never read on its own edge. The carrier enters as its mean over the step, which
  // keeps the linear part of the demodulation exact for any dt_ns that divides the reference
  // half-period. The 1 ps wait lets every write to the settings at time 0 land before they are read.
  // Unknown controls read as their power-down levels.
  initial begin
    #0.001;
    #(dt_ns_now / 2.0 - 0.001);
    dt           = dt_ns_now * 1.0e-9;
    omega        = 2.0 * PI * carrier_hz_now;
    carrier_mean = $sin(omega * dt / 2.0) / (omega * dt / 2.0);
    hp_gain      = 1.0 / (1.0 + 2.0 * PI * fe_hp_hz_now * dt);
    lp_step      = 1.0 - $exp(-2.0 * PI * lp_hz_now * dt);
    corn_step    = 1.0 - $exp(-dt / corn_tau_now);
    share_leak   = (1.0 - comp_share_now) * dt / corn_tau_now;
    off_step     = 1.0 - $exp(-dt / off_tau_now);
    shared       = off_start_now;

    // The blocks are written out in one loop, because a function call or a named block for each
    // nearly doubles the run time in Icarus.
    forever begin
      // carrier gate
      reference = refclk === 1'b1 ? 1.0 : -1.0;
      carrier   = park !== 1'b0 ? 0.0 : carrier_mean * $sin(omega * ($realtime - last_rise) * 1.0e-9);

      // front end
      fe_next = fe_gain_now * dc_ff * carrier;
      v_fe    = reset !== 1'b0 ? 0.0 : hp_gain * (v_fe + fe_next - fe_in);
      fe_in   = fe_next;

      // multiplier
      vin = v_fe + offset_v - kc_now * corr_v;
      u   = mult_a_now * $tanh(vin / mult_vs_now) * reference;

      // low-pass
      lowpass = lowpass + (u - lowpass) * lp_step;

      // up - un
      // up and un sit between the loads and the low-pass arms, so a square at the carrier keeps
      // only mult_chop of the conversion there while the baseband keeps all of it.
      up_un = mult_chop_now * u + (1.0 - mult_chop_now) * lowpass;

      // compensator
      // corr_v counts positive where it lowers vin, so the measured loop sign sets which way the
      // integrator runs and a loop measured positive drives the imbalance up.
      // While zero is high corp and corn move together. In power-down they drift toward
      // off_level, and with the bias on the integrator moves both while corn's generator bleeds
      // the move away. Once zero falls corn returns to its rest and corp keeps the move, which
      // adds to the correction.
      drive = fast === 1'b1
              ? -loop_sign_now * dt * comp_fast_now * comp_range_now
                * $tanh((up_un * reference - comp_null_now) / comp_range_now)
              : -loop_sign_now * dt * comp_track_now * comp_range_now * $tanh(up_un * reference / comp_range_now);
      if (zero !== 1'b0) begin
        corr_v = 0.0;
        if (bias_en === 1'b1)
          shared = shared + comp_share_now * drive - share_leak * shared;
        else
          shared = shared + (off_level_now - shared) * off_step;
      end
      else begin
        corr_v = corr_v + drive + shared * corn_step;
        shared = shared * (1.0 - corn_step);
        if (corr_v > corr_limit_now) corr_v = corr_limit_now;
        if (corr_v < -corr_limit_now) corr_v = -corr_limit_now;
      end

      // buffer, whose load returns the output to mid-supply while it is off
      if (bias_en !== 1'b1)
        out_v = vdd_now / 2.0;
      else begin
        out_v = vdd_now / 2.0 + buf_gain_now * lowpass;
        if (out_v > buf_high_now) out_v = buf_high_now;
        if (out_v < buf_low_now) out_v = buf_low_now;
      end

      #(dt_ns_now);
    end
  end

endmodule
