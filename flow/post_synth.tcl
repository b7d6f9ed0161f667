# After synthesis: a buffer wclk_root after the word clock's gate, the root of wclk's tree and of its clock.
# The tree builder clones a clock inverter next to its registers; the gate after deser's register wclk is one,
# so it is given a single load here (this buffer) and the generated clock moves from the gate to the buffer.
set wclk_reg [get_cells {u_deser.wclk$_DFF_PN0_}]
set wclk_gate_in [get_pins -of_objects [get_nets -of_objects \
                    [get_pins -of_objects $wclk_reg -filter "direction == output"]] -filter "direction == input"]
if {[llength $wclk_gate_in] != 1} { error "post_synth.tcl: u_deser.wclk must drive one gate" }
set wclk_gate_out [get_pins -of_objects [get_cells -of_objects $wclk_gate_in] -filter "direction == output"]
set wclk_sta [insert_buffer -net [get_full_name [get_nets -of_objects $wclk_gate_out]] \
                -buffer_cell BUFx4f_ASAP7_75t_R -buffer_name wclk_root]
set wclk_db [[ord::get_db_block] findInst [get_full_name $wclk_sta]]
$wclk_db rename wclk_root
$wclk_db setDoNotTouch 1   ;# kept by buffer removal and repair
read_sdc $::env(AKITAP_SDC)
