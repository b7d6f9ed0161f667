# The logic's timing constraints (asap7: ps and fF): ck2g from the lane, wclk = ck2g / 4 made in deser.
current_design rx_logic

# ---- clocks ----
set ck2g_period 500.0                       ;# 2 GHz: the even divider's word clock at 16 Gb/s
set wclk_period [expr {4 * $ck2g_period}]   ;# 500 MHz: deser's 2-bit counter
create_clock -name ck2g -period $ck2g_period [get_ports ck2g]

# wclk is deser's register u_deser.wclk (the counter's MSB a ck2g period late). Its generated clock sits after
# that register: on the buffer wclk_root that the flow puts after the register's gate (flow/post_synth.tcl: the
# tree builder clones a clock inverter, and crashes on a clock at a divider's own output), and on that gate
# before the buffer exists.
if {[llength [get_cells -quiet wclk_root]] == 1} {
  set wclk_src [get_pins wclk_root/Y]
} else {
  set wclk_reg [get_cells -quiet {u_deser.wclk$_DFF_PN0_}]
  if {[llength $wclk_reg] != 1} { error "constraint.sdc: the word-clock register u_deser.wclk is missing" }
  set wclk_gate_in [get_pins -of_objects [get_nets -of_objects \
                      [get_pins -of_objects $wclk_reg -filter "direction == output"]] -filter "direction == input"]
  if {[llength $wclk_gate_in] != 1} { error "constraint.sdc: u_deser.wclk must drive one gate, the word clock's" }
  set wclk_src [get_pins -of_objects [get_cells -of_objects $wclk_gate_in] -filter "direction == output"]
}
create_generated_clock -name wclk -source [get_ports ck2g] -divide_by 4 $wclk_src

# jitter of the lane's divider and margin for the flow's one-session timing
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
# after the tree (POST_CTS_TCL sources this file again): clocks through the built tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} { set_propagated_clock [all_clocks] }

# ---- the word's crossing (ck2g -> wclk) ----
# deser loads its word registers on the ck2g edge where the counter leaves 0; wclk rises two ck2g periods later
# and the word registers change again two periods after that (rtl/deser.sv, "Timing"): 1000 ps of set-up, and
# hold checked against the ck2g edge one period after wclk's (half of the 1000 ps the design holds).
set word_regs [get_cells {u_deser.d_word[*]* u_deser.e_word[*]*}]
set word_out  [get_cells {u_deser.data[*]* u_deser.err[*]*}]
set_multicycle_path 2 -setup -start -from $word_regs -to $word_out
set_multicycle_path 2 -hold -start -from $word_regs -to $word_out
# rst_n's release: the divider is held in reset, so wclk first rises two ck2g periods after it; the last wclk edge
# came before the reset. Recovery 1000 ps, removal against the ck2g edge one period after wclk's.
set_multicycle_path 2 -setup -start -from [get_ports rst_n] -to [get_clocks wclk]
set_multicycle_path 2 -hold -start -from [get_ports rst_n] -to [get_clocks wclk]

# ---- derates: 5 % early and late on cells and nets ----
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- electrical ----
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]   ;# the lane's and the host's drivers
set_load 4 [all_outputs]                                           ;# a DAC's switch gates and a short wire

# ---- inputs ----
# de, do, er: the lane's demux outputs change 0-100 ps after ck2g falls at this port; captured on ck2g rising.
set lane_in [get_ports {de_i[*] do_i[*] er_i[*]}]
set_input_delay -clock ck2g -clock_fall -max 100 $lane_in
set_input_delay -clock ck2g -clock_fall -min 0 $lane_in
# rst_n: released by the lane's synchroniser on ck2g rising, within the demux's bound of 100 ps.
set_input_delay -clock ck2g -max 100 [get_ports rst_n]
set_input_delay -clock ck2g -min 0 [get_ports rst_n]
# APB: the host's registers run on wclk as it leaves this port; its outputs settle within 40 % of the word
# and change no sooner than 20 ps (a register's clock-to-out) after that edge.
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock wclk -reference_pin [get_ports wclk] -max [expr {0.4 * $wclk_period}] $apb_in
set_input_delay -clock wclk -reference_pin [get_ports wclk] -min 20 $apb_in

# ---- outputs ----
# APB read data and the status bits: the host's registers on wclk at this port, 40 % of the word for its wires
# and set-up.
set host_out [get_ports {prdata[*] pready pslverr req_idle req_prbs ready failed los locked}]
set_output_delay -clock wclk -reference_pin [get_ports wclk] -max [expr {0.4 * $wclk_period}] $host_out
set_output_delay -clock wclk -reference_pin [get_ports wclk] -min 0 $host_out
# codes to the lane: the DACs settle within one word (the design review, DR15); half a word is theirs.
set lane_out [get_ports {ctle[*] h2_mag[*] h2_sgn th_ep[*] th_em[*] th_op[*] th_om[*] th_er[*]
                         tr_ep[*] tr_em[*] tr_op[*] tr_om[*] tr_er[*] po[*] cal}]
set_output_delay -clock wclk -max [expr {0.5 * $wclk_period}] $lane_out
set_output_delay -clock wclk -min 0 $lane_out
