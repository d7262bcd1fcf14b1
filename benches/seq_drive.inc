* seq_drive: the ledcds wake-up sequencer (RTL rtl/ledcds_seq.sv, run by Icarus inside ngspice
* through XSPICE d_cosim) with its analog interface on kit standard cells.
*
*   en_in   enable from the duty-cycle controller (analog node; timing is referred to its 50 %)
*   clk_in  50 MHz sequencer clock (analog node)
*   bias_en, clamp, ready   outputs, driven by sg13g2_buf_4 cells (transistors) from vdd/vss
*   hold    SETTLE length in clock periods, 0..15, saturated by the sequencer into its legal
*           range [HOLD_MIN, HOLD_MAX] (default 8, as in the macro)
*
* rst_n is derived from the supply: a supply-good detector (adc_bridge on v(vdd,vss), threshold
* at half the nominal {vdd}) holds the sequencer cleared while the supply is below half its
* nominal value; with a DC supply it is high from t = 0. Before t = 0 the Icarus shim sets every
* Verilog input to 0, which clears every flop, so the outputs are known from the first step.
*
* The Icarus image is compiled by
*   iverilog -g2012 -s ledcds_seq_cosim -o build/seq/ledcds_seq.vvp rtl/ledcds_seq.sv rtl/ledcds_seq_cosim.sv
* and named by its whole path in sim_args; $ROOT is the project's root, put in by signoff in this
* file as in the deck that includes it (for a run by hand, replace it the same way).
*
* Digital timing: XSPICE bridges and d_cosim default to 1 ns delays; here they are a few ps, so
* the only delays of note are the kit cells' own and the 80 ps edges of the DACs.
*
* The kit's standard cells are included from $PDK_ROOT, the kit's own variable. Under signoff
* (tried with blk_seq and wake at tt, PDK_ROOT set to another path to the same kit) this line
* is dropped and the cells come from signoff, which takes them, and the models, from
* $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice; signoff puts $PDK_ROOT in, as it puts in
* $ROOT, in any other file that a deck includes. For a run by hand, replace it the same way.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt seq_drive en_in clk_in bias_en clamp ready vdd vss hold=8

* Clock: one kit buffer gives clk_in a real CMOS input load and the sequencer a CMOS-edged clock.
xbclk clk_buf clk_in vdd vss sg13g2_buf_1  $ smallest buffer: its load is the only one clk_in sees

* hold as four logic levels (bit k of the parameter), for the d_cosim input vector.
vh3 h3 vss {vdd*(floor(hold/8)-2*floor(hold/16))}
vh2 h2 vss {vdd*(floor(hold/4)-2*floor(hold/8))}
vh1 h1 vss {vdd*(floor(hold/2)-2*floor(hold/4))}
vh0 h0 vss {vdd*(hold-2*floor(hold/2))}

* Analog to digital, each referred to vss, one threshold at half the supply (no unknown band).
aadc [%vd(clk_buf vss) %vd(en_in vss) %vd(vdd vss) %vd(h3 vss) %vd(h2 vss) %vd(h1 vss) %vd(h0 vss)]
+ [dclk den drst_n dh3 dh2 dh1 dh0] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p

* The sequencer: din = [clk en rst_n hold3..hold0], dout = [bias_en clamp_n ready] (MSB first).
* clamp_n is inverted back here, so the outputs read OFF before the first Verilog output.
aseq [dclk den drst_n dh3 dh2 dh1 dh0] [dbias ~dclamp dready] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/ledcds_seq.vvp"] delay=2p

* Digital to analog at the supply's levels; 80 ps edges, about those of a kit gate.
adac [dbias dclamp dready] [bias_a clamp_a ready_a] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p input_load=1e-15

* Output drivers: the pins see the transistors of kit cells, not ideal sources.
xbbias bias_en bias_a vdd vss sg13g2_buf_4  $ x4: bias-enable switches of the LNA (~50 fF) in ~60 ps
xbclamp clamp clamp_a vdd vss sg13g2_buf_4  $ x4: output-clamp switch gates (~50 fF) in ~60 ps
xbready ready ready_a vdd vss sg13g2_buf_2  $ x2: ready goes only to the macro's status pin
.ends seq_drive
