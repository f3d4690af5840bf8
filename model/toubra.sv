// Real-number model of the TOUBRA chopper amplifier with a one-pole OTA.
module toubra (
  input  int   step,                  // every change advances the state by h
  input  real  h,                     // s
  input  logic ph1,
  input  logic ph2,
  input  real  emf,                   // bridge EMF, V
  input  real  ripple,                // supply ripple at the middle of the step, V
  input  real  ripple_quadrature,     // the same ripple 90 deg ahead, V

  input  real  a0,
  input  real  pole_hz,
  input  real  vos_v,
  input  real  cin_f,
  input  real  cfb_f,
  input  real  cp_f,
  input  real  charge_offset_v,
  input  real  ripple_x_gain,
  input  real  ripple_x_phase_deg,
  input  real  ripple_out_gain,
  input  real  ripple_out_phase_deg,
  input  real  pseudo_ohm,            // each pseudo-resistor from x to the feedback chopper, 0 for none
  input  int   from_op,               // 1 starts from the phase-1 operating point, as the transistor benches do

  output real  vout,                  // differential output at the end of the step, V
  output real  vout_mean              // mean of vout over the step, V
);

  localparam real PI = 3.14159265358979323846;

  real m;                             // input and feedback choppers, held through a gap
  real mo;                            // output chopper, 0 in a gap
  real a;                             // chopped input at the Cin plates
  real x;
  real vrx;
  real vro;
  real ctotal;
  real pole;
  real slope;
  real rate;
  real settled;
  real charge;                        // held at x by Cin, Cfb and Cp, C V
  logic started;

  initial begin
    m = -1.0;
    mo = 0.0;
    a = 0.0;
    vout = 0.0;
    vout_mean = 0.0;
    charge = 0.0;
    started = 1'b0;
  end

  function automatic real shifted(input real gain, input real phase_deg);
    real phase = phase_deg * PI / 180.0;
    return gain * (ripple * $cos(phase) + ripple_quadrature * $sin(phase));
  endfunction

  always @(step) begin
    // OPERATING POINT
    // Static in phase 1, the pseudo-resistors tie x to the feedback node -vout and the OTA nulls x + vos, so
    // the capacitors at x start out holding -vos against a balanced input.
    if (!started) begin
      started = 1'b1;
      if (from_op != 0) begin
        vout = a0 * vos_v / (1.0 + a0);
        charge = (cin_f + cp_f) * (-vout);
      end
    end

    // CHOPPERS
    if (ph1 || ph2) begin
      m = ph1 ? 1.0 : -1.0;
      a = m * (emf + charge_offset_v);
    end
    mo = (ph1 || ph2) ? m : 0.0;

    // SUPPLY RIPPLE
    vrx = shifted(ripple_x_gain, ripple_x_phase_deg);
    vro = shifted(ripple_out_gain, ripple_out_phase_deg);

    // CAPACITOR NETWORK
    // In a gap the feedback chopper is open, but x does not reach vout then because mo is 0.
    ctotal = cin_f + cfb_f + cp_f;
    x = (cin_f * a - cfb_f * m * vout + charge) / ctotal;

    // OTA
    // With a large a0 the loop is far faster than the step, which forward Euler cannot follow. The equation is
    // linear in vout over a step with the inputs held, so it is solved exactly at the closed-loop rate.
    pole = 2.0 * PI * pole_hz;
    slope = pole * (a0 * (mo * (x + vos_v + vrx) + vro) - vout);
    rate = pole * (1.0 + a0 * mo * m * cfb_f / ctotal);
    settled = 1.0 - $exp(-rate * h);
    vout_mean = vout + slope * (rate * h - settled) / (rate * rate * h);
    vout = vout + slope * settled / rate;

    // PSEUDO-RESISTORS
    // They bleed the held charge toward the feedback node over R Ct, about 90 ms, so one Euler step each is enough.
    if (pseudo_ohm > 0.0) charge = charge + h * (-m * vout - x) / pseudo_ohm;
  end

endmodule
