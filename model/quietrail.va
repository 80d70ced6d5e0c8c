`include "constants.vams"
`include "disciplines.vams"

// FBO and FBI are optional: left unconnected they are shorted inside, and with
// probe = 1 the loop is opened between them for a loop-gain probe
module quietrail(VDD, VSS, VREF, OUT, FBO, FBI);
  inout VDD, VSS, VREF, OUT, FBO, FBI;
  electrical VDD, VSS, VREF, OUT, FBO, FBI;
  electrical REFF, GATE, MIRROR, MID, NOISY;

  // reference filter
  parameter real rf = 7.1e6 from (0:inf);
  parameter real cf = 10.1e-12 from [0:inf);

  // divider, from OUT to FB and from FB to VSS
  parameter real rtop = 1.39e3 from (0:inf);
  parameter real rbot = 6.95e3 from (0:inf);

  // first stage
  parameter real gm1 = 180e-6 from (0:inf);
  parameter real itail = 20e-6 from (0:inf);
  parameter real go1 = 0.1e-6 from (0:inf);
  parameter real supply_gain = 1.0;
  parameter real gate_rest = 0.9;
  parameter real c1 = 0.1e-12 from [0:inf);
  parameter real c1_vdd = 0.1e-12 from [0:inf);
  parameter real mirror_pole = 30e6 from (0:inf);
  parameter real vos = 0;
  parameter real noise_white = 1e-16 from [0:inf);
  parameter real noise_flicker = 1e-12 from [0:inf);
  parameter real iq_core = 20e-6 from [0:inf);
  parameter real c_ref = 0.2e-12 from [0:inf);
  parameter real c_ref_gate = 20e-15 from [0:inf);
  parameter real c_ref_vdd = 0;

  // pass device, a fitted law exact at its 3 mA point
  parameter real pass_is = 1e-3 from (0:inf);
  parameter real pass_vt = 0.5;
  parameter real pass_n = 1.4 from (0:inf);
  parameter real pass_lambda = 0.1;
  parameter real pass_vsd = 0.6;
  parameter real pass_cgs = 2e-12 from [0:inf);
  parameter real pass_cgd = 0.5e-12 from [0:inf);
  parameter real pass_cdb = 0.5e-12 from [0:inf);
  parameter real pass_noise = 1e-22 from [0:inf);
  parameter real pass_flicker = 1e-16 from [0:inf);

  // miller compensation
  parameter real cc = 8.9e-12 from (0:inf);
  parameter real rz = 2.6e3 from (0:inf);

  // wire loads
  parameter real cw_gate = 40e-15 from [0:inf);
  parameter real cw_out = 150e-15 from [0:inf);
  parameter real cw_fbo = 15e-15 from [0:inf);
  parameter real cw_fbi = 15e-15 from [0:inf);
  parameter real cw_reff = 20e-15 from [0:inf);

  parameter integer probe = 0 from [0:1];

  // the mirror pole runs on a node scaled by this resistance
  localparam real rmirror = 1e3;

  real ut, vid, half, vsg, vsd, u, law, id;

  analog begin
    ut = `P_K * $temperature / `P_Q;

    // reference filter
    I(VREF, REFF) <+ V(VREF, REFF) / rf;
    I(VREF, REFF) <+ white_noise(4 * `P_K * $temperature / rf, "rf");
    I(REFF, VSS) <+ ddt((cf + cw_reff) * V(REFF, VSS));

    // the pair's REF input on the filter node, GATE reaches it through cgd
    I(REFF, VSS) <+ ddt((c_ref - c_ref_gate - c_ref_vdd) * V(REFF, VSS));
    I(REFF, GATE) <+ ddt(c_ref_gate * V(REFF, GATE));
    I(VDD, REFF) <+ ddt(c_ref_vdd * V(VDD, REFF));

    // divider
    I(OUT, FBO) <+ V(OUT, FBO) / rtop;
    I(OUT, FBO) <+ white_noise(4 * `P_K * $temperature / rtop, "rtop");
    I(FBO, VSS) <+ V(FBO, VSS) / rbot;
    I(FBO, VSS) <+ white_noise(4 * `P_K * $temperature / rbot, "rbot");
    I(FBO, VSS) <+ ddt(cw_fbo * V(FBO, VSS));
    I(FBI, VSS) <+ ddt(cw_fbi * V(FBI, VSS));
    if (probe == 0)
      V(FBO, FBI) <+ 0;

    // first stage, input noise in series with FB
    V(NOISY, FBI) <+ white_noise(noise_white, "input") + flicker_noise(noise_flicker, 1, "input_flicker");
    vid = V(NOISY, VSS) - V(REFF, VSS) - vos;
    half = 0.5 * itail * tanh(gm1 * vid / itail);

    // the diode side reaches GATE through the mirror pole
    I(VSS, MIRROR) <+ half;
    I(MIRROR, VSS) <+ V(MIRROR, VSS) / rmirror + ddt(V(MIRROR, VSS) / (2 * `M_PI * mirror_pole * rmirror));
    I(VDD, GATE) <+ half + V(MIRROR, VSS) / rmirror;

    // output conductance, the gate follows VDD through the mirror
    I(GATE, VSS) <+ go1 * (V(GATE, VSS) - supply_gain * V(VDD, VSS) - gate_rest);
    I(GATE, VSS) <+ ddt((c1 - c1_vdd + cw_gate) * V(GATE, VSS));
    I(VDD, GATE) <+ ddt(c1_vdd * V(VDD, GATE));
    I(VDD, VSS) <+ iq_core;

    // pass device
    vsg = V(VDD, GATE);
    vsd = V(VDD, OUT);
    u = (vsg - pass_vt) / (2 * pass_n * ut);
    law = u > 40 ? u : ln(1 + exp(u));
    id = pass_is * law * law * (1 + pass_lambda * (vsd - pass_vsd));
    I(VDD, OUT) <+ id;
    I(VDD, OUT) <+ white_noise(pass_noise, "pass") + flicker_noise(pass_flicker, 1, "pass_flicker");
    I(VDD, GATE) <+ ddt(pass_cgs * V(VDD, GATE));
    I(GATE, OUT) <+ ddt(pass_cgd * V(GATE, OUT));
    I(VDD, OUT) <+ ddt(pass_cdb * V(VDD, OUT));

    // miller compensation
    I(OUT, MID) <+ ddt(cc * V(OUT, MID));
    I(MID, GATE) <+ V(MID, GATE) / rz;
    I(MID, GATE) <+ white_noise(4 * `P_K * $temperature / rz, "rz");
    I(OUT, VSS) <+ ddt(cw_out * V(OUT, VSS));
  end
endmodule
