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
//                Past the weak-distortion range a cubic turns over (its current falls again
//                beyond v^2 = a1 / (3 |a3|)), which no transistor does. Each compressive cubic
//                (a3 < 0) is written bounded instead, with the same a1 and a3:
//                      a3 v^3  ->  a3 3 vh^2 (v - vh tanh(v / vh)),   vh^2 = a1 / (3 |a3|)
//                so that a1 v plus it is a1 vh tanh(v / vh): the port current saturates at
//                a1 vh, and its Taylor terms to the third stay a1 and a3 (a1 = gin at x,
//                n0 gq0 + g20 at s, the paths' currents below their poles). An expansive
//                a3 (> 0) stays a plain cubic.
//                b2s, b3s: those of the current at s against v(s) (x at AC ground): the swing
//                at s, which the paper's analysis leaves out, bends M2c's and M5's currents.
//                Cross terms (v(x) v(s)) are not modelled.
// Output swing:  once s swings down past the output devices' margin ms (M2c and M5 leave
//                saturation), their current I0 + i_sig falls as a MOSFET's does in triode:
//                      i_s  -= (I0 + i_sig) lost(v_s)
//                      lost  = min(1, (u / vov)^2),  u = vk ln(1 + exp((-ms - v_s) / vk))
//                u is how far s has swung past the margin (smoothed over vk), vov the devices'
//                effective saturation voltage; lost = 1 would be s at the devices' sources. I0 is
//                their DC current at s, i_sig the signal current of the two paths above. Fitted
//                from a block run that drives s to ground (x at AC ground); where the fit finds a
//                soft knee (vk of 0.1-0.2 V), the term already reaches the swings of the IIP3
//                run's top levels, as the transistors' currents do, and leaves a small
//                conductance at s's DC level (0.15 mS at tt, against gs of 2.5 mS). It limits the
//                wanted tone's gain beside a large blocker.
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
    // the output devices leaving saturation (i0s = 0: no bend)
    parameter real i0s  = 0.0     from [0:inf);     // I0, the output devices' DC current at s, A
    parameter real ms   = 0.4     from [0:inf);     // margin of s below its DC level, V
    parameter real vks  = 0.1     from (0:inf);     // smoothing of the margin's knee, V
    parameter real vovs = 0.25    from (0:inf);     // effective saturation voltage, V
    // noise (eq. 13)
    parameter real gamma = 1.0   from (0:inf);      // channel-noise factor
    parameter real gm2n = 62e-3   from [0:inf);     // the aux device's gm, S
    parameter real gm4  = 3.4e-3  from [0:inf);     // the mirror diode's gm, S
    parameter real kshare = 0.7   from [0:1];       // share k of M1n's current reaching the mirror
    parameter real rsn  = 700     from (0:inf);     // ohm
    parameter real rsp  = 700     from (0:inf);     // ohm
    parameter real rb   = 2200    from (0:inf);     // ohm

    real v, kt4, isig, arg, u, lost;

    // a3 v^3, bounded where a3 < 0: a3 3 vh^2 (v - vh tanh(v / vh)), vh^2 = a1 / (3 |a3|)
    analog function real cubic;
        input x, a1, a3;
        real x, a1, a3, vh;
        begin
            if (a3 < 0 && a1 > 0) begin
                vh = sqrt(a1 / (3 * (-a3)));
                cubic = a3 * 3 * vh * vh * (x - vh * tanh(x / vh));
            end else begin
                cubic = a3 * x * x * x;
            end
        end
    endfunction

    analog begin
        v = V(x);
        kt4 = 4 * `P_K * $temperature;

        // input admittance and its distortion
        I(x) <+ gin * v + ddt(cx * v) + a2x * v * v + cubic(v, gin, a3x);

        // the three poles: V(p) (1 + j f/fp) = V(source)
        I(p1) <+ V(p1) - v;
        I(p1) <+ ddt(V(p1)) / (2 * `M_PI * f1);
        I(p2) <+ V(p2) - V(p1);
        I(p2) <+ ddt(V(p2)) / (2 * `M_PI * fq);
        I(p3) <+ V(p3) - v;
        I(p3) <+ ddt(V(p3)) / (2 * `M_PI * f2);

        // output current drawn from s: mirrored CG path plus aux path, their distortion, and
        // the blocks' own admittance at s
        isig = n0 * gq0 * V(p2) + g20 * V(p3) + a2s * v * v + cubic(v, n0 * gq0 + g20, a3s);
        // the output devices in triode once s swings past their margin
        arg = (-ms - V(s)) / vks;
        u = vks * ((arg > 40) ? arg : ln(1 + exp(arg)));
        lost = min(1.0, (u / vovs) * (u / vovs));
        I(s) <+ isig - (i0s + isig) * lost;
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
