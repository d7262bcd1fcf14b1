ledcds model: two-tone IIP3 of the Verilog-A model's macro, tones at 4.95 and 5.05 GHz
* The run of benches/iip3.sp (benches/iip3_body.inc: levels -40 to -20 dBm, the floor in the
* same deck) around the model's macro (scripts/model.tcl fills the marks as for
* benches/model/sp.sp, and @ROOT@ with the project's root). Writes iip3.list and its records
* for scripts/iip3.tcl.
.control
pre_osdi @OSDI@
set iip3_levels = ( -40 -35 -30 -25 -20 )
.endc
.include @HEADER@
.include @STDCELLS@
.include ledcds_model.spice
.include model_card.spice
.include @ROOT@/benches/iip3_body.inc
.end
