// lizard_vref: behavioural model of the trimmed bandgap reference
//
//   VREF = gain * (V_BE(T) + V_PTAT(T, code)) + V_base(T) + V_supply + offset
//
//   V_BE(T)        = vg0 - (vg0 - vbe_ref) * T/tref - xti * VT * ln(T/tref)
//   V_PTAT(T,code) = VT * ln(8) * (ratio(code) + ratio_tc(code) * (T - tref))
//   ratio(code)    = ratio_base + ratio_step * code          (R_PTAT over R1, times two)
//   ratio_tc(code) = ratio_tc_base + ratio_tc_step * code
//   V_base(T)      = base_ref + base_tc1 * (T - tref) + base_tc2 * (T - tref)^2
//                    (the core's base current in R_top: VREF is not gain * VBG)
//   V_supply       = line * (1 + s/wz) / (1 + s/wp) * (AVDD - supply_ref)
//   noise at VREF  = noise_white + noise_flicker / f    (V^2/Hz)
//
// Parameters come from block runs of the transistors at one corner (benches/model.py).
// Continuous time only: OpenVAF gets cross, timer, transition, idtmod and absdelay wrong.

`include "constants.vams"
`include "disciplines.vams"

module lizard_vref(avdd, avss, vref);
  inout avdd, avss, vref;
  electrical avdd, avss, vref;
  electrical supply_slow;

  // OpenVAF makes a parameter a model parameter unless it is marked as an instance parameter.
  (*type="instance"*) parameter real code = 32 from [0:63];
  (*type="instance"*) parameter real offset = 0;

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

  // divider and base current in R_top
  parameter real gain = 1.15 from (0:inf);
  parameter real base_ref = 0.0;
  parameter real base_tc1 = 0.0;
  parameter real base_tc2 = 0.0;

  // supply rejection
  parameter real supply_ref = 3.3;
  parameter real line = 0.0;
  parameter real zero_hz = 1e3 from (0:inf);
  parameter real pole_hz = 1e7 from (0:inf);

  // output noise, V^2/Hz, and output resistance
  parameter real noise_white = 0.0 from [0:inf);
  parameter real noise_flicker = 0.0 from [0:inf);
  parameter real rout = 100.0 from (0:inf);

  real temp, vt, vbe, ratio, ratio_tc, vptat, vbase, vsupply, vtarget;

  analog begin
    temp = $temperature;
    vt = `P_K * temp / `P_Q;

    vbe = vg0 - (vg0 - vbe_ref) * temp / tref - xti * vt * ln(temp / tref);

    ratio = ratio_base + ratio_step * code;
    ratio_tc = ratio_tc_base + ratio_tc_step * code;
    vptat = vt * ln(8.0) * (ratio + ratio_tc * (temp - tref));

    vbase = base_ref + base_tc1 * (temp - tref) + base_tc2 * (temp - tref) * (temp - tref);

    // supply through its pole, then its zero
    I(supply_slow) <+ V(supply_slow) - V(avdd, avss);
    I(supply_slow) <+ ddt(V(supply_slow)) / (`M_TWO_PI * pole_hz);
    vsupply = line * (V(supply_slow) - supply_ref + ddt(V(supply_slow)) / (`M_TWO_PI * zero_hz));

    vtarget = gain * (vbe + vptat) + vbase + vsupply + offset;

    // Norton output; the noise current gives its density across rout
    I(vref, avss) <+ (V(vref, avss) - vtarget) / rout;
    I(vref, avss) <+ white_noise(noise_white / (rout * rout), "white");
    I(vref, avss) <+ flicker_noise(noise_flicker / (rout * rout), 1.0, "flicker");
  end
endmodule
