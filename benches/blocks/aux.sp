ledcds block bench: lna_aux with the output load of the macro, impedance at s and gm2
* The aux stage with its top-level surroundings: La from d6 to s, and at s the real lna_mirror,
* then the output network of the macro, Lo and C_OUT into 50 ohm || 100 fF (the mixer's input);
* L1, La, Lo and C_OUT are the top's own subcircuits and values (design/ledcds_passives.spice).
* The mirror's input q is fed as in the macro, by the real lna_cg_pair (M1p's drain, C_A) with
* the real lna_boost at r, so that M5 runs at its real current; biases from the real lna_bias
* (50 uA into iref, en at {vdd}, clamp at 0). s is not pinned: its DC level is the block's own.
* x sees the macro's input network: L1 to rfin, on the 50 ohm port (vsrc behind rport) behind the
* 100 fF pad, as in benches/sp.sp (M2's feedthrough moves rs by ~2 % against x at AC ground).
* Every figure comes from the block's ports through 0 V ammeters and node voltages, so that the
* bench runs unchanged on the extracted block; Vds - Vdsat of M2, M2c and M6 is in
* benches/blocks/headroom.sp (configuration signoff/ledcds_sch.toml).
* Figures:
*   rs_ohm     |Z_s| at 5 GHz, Z_s = v(s)/i of a 1 A AC test current (is) into s, everything at s
*              present (aux output, La branch, mirror output, output network and load)
*   cs_ff      capacitance of the blocks at s at 5 GHz: Im(Y_s - Y_La - Y_out)/(2 pi f), where
*              Y_La and Y_out are the La branch and the Lo output branch, each read by its own
*              0 V ammeter (vmla, vmlo); what is left is M2c's drain, the mirror's M5 drains, the
*              M6 loop's transmission gate and the wire load at s
*   gm2_ms     |i_s / v(x)| at 100 MHz with s held at AC ground (csh, 1 F, switched in for this
*              run only): i_s is the current into the block's s pin, read by the ammeter vmaux,
*              for 1 V AC behind the 50 ohm port. This is M2's transconductance as x sees it,
*              through the gate coupling C2 against M2's own gate capacitance (C2 / (C2 + Cgs2)
*              ~0.9), not the device's gm
*   gs_ms      conductance of the blocks at s at 5 GHz: Re(Y_s - Y_La - Y_out) (as cs_ff)
*   gd6_ms, cd6_ff   admittance of the block's d6 pin at 5 GHz (M6's drain and the loop), from
*              the current that La carries into it (ammeter vmla) over v(d6)
*   g2_re_ms, g2_im_ms   i_s / v(x) at 5 GHz with s at AC ground (as gm2_ms), real and imaginary
*   gxa_ms, cxa_ff   admittance of the block's x pin at 5 GHz (M2's gate through C2 and its bias
*              resistor), through the ammeter vmx, with s at AC ground
*   vs_v       DC level of s
.include design/ledcds.spice
.include design/lna_cg_pair.spice
.include design/lna_boost.spice
.include design/lna_aux.spice
.include design/lna_mirror.spice
.include design/lna_bias.spice

vvdd vdd 0 {vdd}

* biases: the real lna_bias, enabled, unclamped (its rfout clamp drain on the output load)
iiref 0 iref 50u
riref iref 0 1meg
xbias iref vdd 0 vb1n vb1p vb3n vb3p vb2 vb2c vb6 q rfout vdd 0 lna_bias

* the block, its s pin through the ammeter vmaux
xaux xa sa d6 vb2 vb2c vb6 vdd vdd 0 lna_aux
vmx x xa dc 0
vmaux s sa dc 0
* input network of the macro: the 50 ohm port (AC drive for gm2 only), the pad, L1
vsrc src 0 dc 0 ac 0
rport src rfin 50
cpad rfin 0 100f
xl1 rfin x ledcds_ind ind={ledcds_l1}
* La from d6 to s, as in the macro, with its ammeter at s
xla d6 lam ledcds_ind ind={ledcds_la}
vmla lam s dc 0
* the mirror at s, its input fed by the real CG pair and boost
xmir q s 0 lna_mirror
xcg x r q vb1n vb1p vdd 0 lna_cg_pair
xbst x r vb3n vb3p vdd 0 lna_boost
* output network of the macro, with its ammeter at s, into the mixer's input
vmlo s s_lo dc 0
xlo s_lo om ledcds_ind ind={ledcds_lo}
xcout om rfout ledcds_cout
rload rfout 0 50
cload rfout 0 100f
* AC test current into s (rs, cs); AC ground at s for gm2 (1 aF until altered to 1 F)
is 0 s dc 0 ac 1
csh s 0 1e-18

.control
op
let vs_v = v(s)
* keep the op figure as a variable (each analysis starts a new plot)
set vs_v = "$&vs_v"
ac lin 1 5e9 5e9
* is drives 1 A into s: Y_s = 1/v(s); each ammeter's current flows from s into its branch
let ys = 1/v(s)
let yla = -i(vmla)/v(s)
let ylo = i(vmlo)/v(s)
let rs_ohm = mag(v(s))
let cs_ff = 1e15*imag(ys - yla - ylo)/(2*pi*real(frequency))
set rs_ohm = "$&rs_ohm"
set cs_ff = "$&cs_ff"
let gs_ms = 1e3*real(ys - yla - ylo)
let yd6 = -i(vmla)/v(d6)
let gd6_ms = 1e3*real(yd6)
let cd6_ff = 1e15*imag(yd6)/(2*pi*real(frequency))
set gs_ms = "$&gs_ms"
set gd6_ms = "$&gd6_ms"
set cd6_ff = "$&cd6_ff"
* gm2: s at AC ground, 1 V AC behind the port, no test current
alter csh = 1
alter is acmag = 0
alter vsrc acmag = 1
ac lin 1 5e9 5e9
let g2 = i(vmaux)/v(x)
let g2_re_ms = 1e3*real(g2)
let g2_im_ms = 1e3*imag(g2)
let yxa = i(vmx)/v(x)
let gxa_ms = 1e3*real(yxa)
let cxa_ff = 1e15*imag(yxa)/(2*pi*real(frequency))
set g2_re_ms = "$&g2_re_ms"
set g2_im_ms = "$&g2_im_ms"
set gxa_ms = "$&gxa_ms"
set cxa_ff = "$&cxa_ff"
ac lin 1 100e6 100e6
let gm2_ms = 1e3*mag(i(vmaux)/v(x))
echo "rs_ohm = $rs_ohm"
echo "cs_ff = $cs_ff"
echo "gm2_ms = $&gm2_ms"
echo "gs_ms = $gs_ms"
echo "gd6_ms = $gd6_ms"
echo "cd6_ff = $cd6_ff"
echo "g2_re_ms = $g2_re_ms"
echo "g2_im_ms = $g2_im_ms"
echo "gxa_ms = $gxa_ms"
echo "cxa_ff = $cxa_ff"
echo "vs_v = $vs_v"
rusage totalcputime
.endc
.end
