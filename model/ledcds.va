// ledcds.va -- behavioural model of the ledcds core (the five blocks between x, s and d6).
//
// The model stands where the five blocks stand in the macro: x is the input node after L1, s
// the output summing node before Lo, d6 the bleed device's drain at La's far end. L1, La, Lo,
// C_OUT and the wires between the blocks stay outside, as in design/ledcds.spice (the model's
// macro is model/ledcds_model.spice). After "Linearity Enhanced Noise Cancelling Low Noise
// Amplifier for Ultra-Wideband Application" (Patel, Koringa), section 3 (noise cancelling, eq.
// 9-13) and section 3-4 (distortion, eq. 14-21). Every parameter is written by the model bench
// (scripts/model.tcl) from block runs at the same corner; the defaults below are only
// placeholders of the right size, from the tt runs of the extracted blocks.
//
// Input (x):     i_x = v/Rin + C_X dv/dt + a2x v^2 + a3x v^3
//                Rin = 1/gin: the CG pair's sources with the boost at its gates and the aux
//                stage's gate coupling; C_X their capacitance.
// Output (s):    i_s = N(f) gq(f) v + g2(f) v + a2s v^2 + a3s v^3
//                      + v_s (gs + j w C_S) + b2s v_s^2 + b3s v_s^3
//                gq(f) = gq0 / (1 + j f/f1)       the CG pair's current into the mirror,
//                                                  k gm1 (1 + A) of the paper's eq. 10-12
//                N(f)  = n0 / (1 + j f/fq)        the mirror and its pole f_Q
//                g2(f) = g20 / (1 + j f/f2)       the aux stage's transconductance
//                i_s is the current drawn from s; both paths draw in phase (the paper's
//                "signal polarities add at S"). r_S = 1/gs.
//                a2x, a3x, a2s, a3s: Taylor coefficients of the port currents against v(x)
//                (eq. 14), read with x driven by a pure two-tone and s at AC ground; the source
//                resistance then makes v(x) itself distort (eq. 17-20) in the macro.
//                b2s, b3s: those of the current at s against v(s) (x at AC ground): the swing
//                at s, which the paper's analysis leaves out, bends M2c's and M5's currents.
//                Cross terms (v(x) v(s)) are not modelled.
// Bleed (d6):    i_d6 = v_d6 (gd6 + j w C_d6)      M6's drain and its gate loop
// Noise:         at x, the source resistors Rsn and Rsp: 4kT (1/Rsn + 1/Rsp) (not cancelled:
//                at x they are indistinguishable from the signal source);
//                at s, what the cancellation leaves (eq. 13): the aux device, 4kT gamma gm2;
//                the mirror's diode, mirrored, 4kT gamma gm4 n0^2; its output devices,
//                4kT gamma n0 gm4; the CG load Rb through the share k and the mirror,
//                4kT (k n0)^2 / Rb. gamma is the channel-noise factor (a parameter).
//                The CG and boost pairs' channel noise is cancelled (eq. 9-12) and has no
//                source here; what the cancellation misses is not modelled.
// Continuous-time only (OpenVAF): ddt and white_noise, no events.

`include "disciplines.vams"
`include "constants.vams"

module ledcds_core(x, s, d6);
    inout x, s, d6;
    electrical x, s, d6;
    // internal nodes of the three single-pole paths (unit gain from v(x), in volts)
    electrical p1, p2, p3;

    // input admittance
    parameter real gin  = 12.5e-3 from (0:inf);     // 1/Rin, S
    parameter real cx   = 520e-15 from [0:inf);     // C_X, F
    // CG path and mirror
    parameter real gq0  = 7.2e-3  from [0:inf);     // k gm1 (1 + A), S
    parameter real f1   = 13e9    from (0:inf);     // pole of the CG path, Hz
    parameter real n0   = 2.81    from [0:inf);     // mirror ratio N_eff
    parameter real fq   = 12.7e9  from (0:inf);     // mirror pole f_Q, Hz
    // aux path
    parameter real g20  = 62e-3   from [0:inf);     // gm2 as x sees it, S
    parameter real f2   = 24e9    from (0:inf);     // pole of the aux path, Hz
    // blocks at s and at d6
    parameter real gs   = 2.5e-3  from [0:inf);     // 1/r_S, S
    parameter real cs   = 340e-15 from [0:inf);     // C_S, F
    parameter real gd6  = 33e-3   from [0:inf);     // S
    parameter real cd6  = 1.75e-12 from [0:inf);    // F
    // Taylor coefficients against v(x)
    parameter real a2x  = 0.0;                      // A/V^2
    parameter real a3x  = 0.0;                      // A/V^3
    parameter real a2s  = 0.0;                      // A/V^2
    parameter real a3s  = 0.0;                      // A/V^3
    // Taylor coefficients of the blocks' current at s against v(s) (the swing at s)
    parameter real b2s  = 0.0;                      // A/V^2
    parameter real b3s  = 0.0;                      // A/V^3
    // noise (eq. 13)
    parameter real gamma = 1.0   from (0:inf);      // channel-noise factor
    parameter real gm2n = 62e-3   from [0:inf);     // the aux device's gm, S
    parameter real gm4  = 3.4e-3  from [0:inf);     // the mirror diode's gm, S
    parameter real kshare = 0.7   from [0:1];       // share k of M1n's current reaching the mirror
    parameter real rsn  = 700     from (0:inf);     // ohm
    parameter real rsp  = 700     from (0:inf);     // ohm
    parameter real rb   = 2200    from (0:inf);     // ohm

    real v, kt4;

    analog begin
        v = V(x);
        kt4 = 4 * `P_K * $temperature;

        // input admittance and its distortion
        I(x) <+ gin * v + ddt(cx * v) + a2x * v * v + a3x * v * v * v;

        // the three poles: V(p) (1 + j f/fp) = V(source)
        I(p1) <+ V(p1) - v;
        I(p1) <+ ddt(V(p1)) / (2 * `M_PI * f1);
        I(p2) <+ V(p2) - V(p1);
        I(p2) <+ ddt(V(p2)) / (2 * `M_PI * fq);
        I(p3) <+ V(p3) - v;
        I(p3) <+ ddt(V(p3)) / (2 * `M_PI * f2);

        // output current drawn from s: mirrored CG path plus aux path, their distortion, and
        // the blocks' own admittance at s
        I(s) <+ n0 * gq0 * V(p2) + g20 * V(p3) + a2s * v * v + a3s * v * v * v;
        I(s) <+ gs * V(s) + ddt(cs * V(s)) + b2s * V(s) * V(s) + b3s * V(s) * V(s) * V(s);

        // the bleed device's drain
        I(d6) <+ gd6 * V(d6) + ddt(cd6 * V(d6));

        // equivalent noise (eq. 13)
        I(x) <+ white_noise(kt4 * (1 / rsn + 1 / rsp), "rsource");
        I(s) <+ white_noise(kt4 * gamma * gm2n, "aux");
        I(s) <+ white_noise(kt4 * gamma * gm4 * n0 * n0, "mirror_in");
        I(s) <+ white_noise(kt4 * gamma * gm4 * n0, "mirror_out");
        I(s) <+ white_noise(kt4 * (kshare * n0) * (kshare * n0) / rb, "rb");
    end
endmodule
