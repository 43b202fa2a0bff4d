// lizard_vref: behavioural model of the trimmed bandgap reference
//
//   VREF = divider(offset) * (V_BE(T) + V_PTAT(T, code)) + V_base(T) + V_supply + shift
//
//   divider(offset) = gain * (1 + offset_step * (offset - offset_zero))
//                    (OFFSET[3:0] ends R_bot at one of 16 taps: 1 mV of VREF a code, code 8 at 0)
//   V_BE(T)        = vg0 - (vg0 - vbe_ref) * T/tref - xti * VT * ln(T/tref)
//   V_PTAT(T,code) = VT * ln(8) * (ratio(code) + ratio_tc(code) * (T - tref))
//   ratio(code)    = ratio_base + ratio_step * code          (R_PTAT over R1, times two)
//   ratio_tc(code) = ratio_tc_base + ratio_tc_step * code
//                    (ratio_tc_base carries the curvature correction: R_PTAT's rsil part
//                    rises against R1, and VT * ratio_tc * (T - tref) is the quadratic term)
//   V_base(T)      = base_ref + base_tc1 * (T - tref) + base_tc2 * (T - tref)^2
//                    (the core's base current in R_top: VREF is not gain * VBG)
//   V_supply       = (line(T) + ripple(s)) * (AVDD - supply_ref)
//   line(T)        = line_ref + line_tc1 * (T - tref) + line_tc2 * (T - tref)^2
//   ripple(s)      = (s/w_rise) (1 + s/w_second) (1 + s/(upper_zero_q w_upper_zero) + (s/w_upper_zero)^2)
//                    / ((1 + s/(loop_q w_loop) + (s/w_loop)^2) (1 + s/(upper_q w_upper) + (s/w_upper)^2))
//                    (w = 2 pi f: rise_hz, second_hz, upper_zero_hz, loop_hz, upper_hz)
//   noise at VREF  = noise_white + noise_flicker / f^noise_exponent    (V^2/Hz)
//
// line(T) is the DC supply gain, the tangent at supply_ref; VREF's bend against
// AVDD is left out (some 40 uV over 3.0 to 3.6 V). ripple(s) is the rest, zero at DC. The loop's
// gain divides the supply's feed to VREF, so the loop's dominant pole sets the
// rise of 20 dB a decade (it reaches 0 dB at rise_hz if extended), its second
// pole (second_hz) steepens it, and the closed loop's poles end it.
//
// Parameters come from block runs of the transistors at one corner (benches/model.py).
// Continuous time only: OpenVAF gets cross, timer, transition, idtmod and absdelay wrong.

`include "constants.vams"
`include "disciplines.vams"

module lizard_vref(avdd, avss, vref);
  inout avdd, avss, vref;
  electrical avdd, avss, vref;
  // states of the two sections of ripple(s)
  electrical loop_state, loop_rate, upper_state, upper_rate;

  // OpenVAF makes a parameter a model parameter unless it is marked as an instance parameter.
  (*type="instance"*) parameter real code = 32 from [0:63];
  (*type="instance"*) parameter real offset = 8 from [0:15];
  // a virtual part's error at VREF (V): its mismatch and package shift
  (*type="instance"*) parameter real shift = 0;

  // V_BE of Q1
  parameter real tref = 300.15 from (0:inf);
  parameter real vbe_ref = 0.65;
  parameter real vg0 = 1.17;
  parameter real xti = 3.0;

  // PTAT across R_PTAT, scaled by the trimmed ladder
  parameter real ratio_base = 4.0;
  parameter real ratio_step = 0.025;
  parameter real ratio_tc_base = 0.0;
  parameter real ratio_tc_step = 0.0;

  // divider at OFFSET code offset_zero, its step a code, and base current in R_top
  parameter real gain = 1.1735 from (0:inf);
  parameter real offset_zero = 8;
  parameter real offset_step = 8.333333e-4;
  parameter real base_ref = 0.0;
  parameter real base_tc1 = 0.0;
  parameter real base_tc2 = 0.0;

  // supply rejection
  parameter real supply_ref = 3.3;
  parameter real line_ref = 0.0;
  parameter real line_tc1 = 0.0;
  parameter real line_tc2 = 0.0;
  parameter real rise_hz = 1e9 from (0:inf);
  parameter real second_hz = 1e9 from (0:inf);
  parameter real upper_zero_hz = 1e9 from (0:inf);
  parameter real upper_zero_q = 0.5 from (0:inf);
  parameter real loop_hz = 1e9 from (0:inf);
  parameter real loop_q = 0.5 from (0:inf);
  parameter real upper_hz = 1e9 from (0:inf);
  parameter real upper_q = 0.5 from (0:inf);

  // output noise, V^2/Hz, and output resistance
  parameter real noise_white = 0.0 from [0:inf);
  parameter real noise_flicker = 0.0 from [0:inf);
  parameter real noise_exponent = 1.0 from (0:inf);
  parameter real rout = 100.0 from (0:inf);

  real temp, vt, vbe, ratio, ratio_tc, vptat, vbase, divider, vtarget;
  real supply, line, w_loop, w_upper, feed, ripple;

  analog begin
    temp = $temperature;
    vt = `P_K * temp / `P_Q;

    vbe = vg0 - (vg0 - vbe_ref) * temp / tref - xti * vt * ln(temp / tref);

    ratio = ratio_base + ratio_step * code;
    ratio_tc = ratio_tc_base + ratio_tc_step * code;
    vptat = vt * ln(8.0) * (ratio + ratio_tc * (temp - tref));

    vbase = base_ref + base_tc1 * (temp - tref) + base_tc2 * (temp - tref) * (temp - tref);

    supply = V(avdd, avss) - supply_ref;
    line = line_ref + line_tc1 * (temp - tref) + line_tc2 * (temp - tref) * (temp - tref);

    // loop section: x = supply / D_loop(s) in loop_state, x'/w_loop in loop_rate;
    // its output (s/w_rise)(1 + s/w_second) x uses x'' = w_loop^2 (supply - x - rate/q)
    w_loop = `M_TWO_PI * loop_hz;
    I(loop_state) <+ ddt(V(loop_state)) / w_loop - V(loop_rate);
    I(loop_rate) <+ ddt(V(loop_rate)) / w_loop - (supply - V(loop_state) - V(loop_rate) / loop_q);
    feed = w_loop / (`M_TWO_PI * rise_hz) * V(loop_rate)
           + w_loop * w_loop / (`M_TWO_PI * rise_hz * `M_TWO_PI * second_hz)
             * (supply - V(loop_state) - V(loop_rate) / loop_q);

    // upper section on feed, the same way
    w_upper = `M_TWO_PI * upper_hz;
    I(upper_state) <+ ddt(V(upper_state)) / w_upper - V(upper_rate);
    I(upper_rate) <+ ddt(V(upper_rate)) / w_upper - (feed - V(upper_state) - V(upper_rate) / upper_q);
    ripple = V(upper_state) + upper_hz / (upper_zero_q * upper_zero_hz) * V(upper_rate)
             + (upper_hz / upper_zero_hz) * (upper_hz / upper_zero_hz)
               * (feed - V(upper_state) - V(upper_rate) / upper_q);

    divider = gain * (1 + offset_step * (offset - offset_zero));
    vtarget = divider * (vbe + vptat) + vbase + line * supply + ripple + shift;

    // Norton output; the noise current gives its density across rout
    I(vref, avss) <+ (V(vref, avss) - vtarget) / rout;
    I(vref, avss) <+ white_noise(noise_white / (rout * rout), "white");
    I(vref, avss) <+ flicker_noise(noise_flicker / (rout * rout), noise_exponent, "flicker");
  end
endmodule
