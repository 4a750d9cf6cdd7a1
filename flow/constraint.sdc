# rx_logic on IHP SG13G2: timing constraints for the stock OpenROAD flow (flow/config.mk).
# Times in ns, capacitance in pF (the kit's Liberty units).
current_design rx_logic

# clock
# ckw: 250 MHz from div4 (ck180 / 4), the only clock; every register of the logic is on it.
# (clk_period as a literal: the platform reads it from this line for ABC's delay target)
set clk_period 4.0
create_clock -name ckw -period $clk_period [get_ports clk_i]
# div4's own edge jitter is not characterised: a fixed allowance, larger for setup than for hold.
set_clock_uncertainty -setup 0.1 [get_clocks ckw]
set_clock_uncertainty -hold 0.05 [get_clocks ckw]
# Read again after the tree is built (flow/post_cts.tcl sets ::clock_tree_built): clocks propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# The 125 MHz word: rx_gear's half_q toggles every ckw and only selects which half of the word
# loads; it clocks nothing, so there is no generated clock. word_o, err_word_o and word_valid_o
# are flops on ckw in rx_gear: word_valid_o is high for one ckw in two and the receiver takes
# word_o on the ckw rise after the one that raised word_valid_o. They are timed as ckw outputs
# below, with no multicycle path: that next rise is the true budget, one ckw period.

# derate: 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports: drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# the demultiplexers' words: de_i, do_i, ee_i
# Each demux4 loads its word register on ckw falling; its q pins change one clock-to-q later and
# hold until the next fall, and the logic samples them on ckw rising. The delay from ckw falling
# (50 %) to a change of any de/do/ee bit (50 %), with 10 fF on each bit, measured by flow/io_delay.sh
# on the decks of `signoff sim signoff/fujara_rx.toml clk_timing --corner ss` and `--corner ff`:
# ss 335 to 428 ps (max), ff 170 to 217 ps (min); taken as max 0.45 ns, min 0.15 ns.
set demux_ports [get_ports {de_i[*] do_i[*] ee_i[*]}]
set_input_delay -clock ckw -clock_fall -max 0.45 $demux_ports
set_input_delay -clock ckw -clock_fall -min 0.15 $demux_ports

# APB-lite and reset: synchronous to ckw from the register master
# 40 % of the period after ckw rising at the latest, 10 % at the earliest.
set apb_ports [get_ports {rst_ni psel_i penable_i pwrite_i paddr_i[*] pwdata_i[*]}]
set_input_delay -clock ckw -max [expr {0.4 * $clk_period}] $apb_ports
set_input_delay -clock ckw -min [expr {0.1 * $clk_period}] $apb_ports

# outputs: the receiver's setup takes 40 % of the period; no hold requirement past the edge
set_output_delay -clock ckw -max [expr {0.4 * $clk_period}] [all_outputs]
set_output_delay -clock ckw -min 0.0 [all_outputs]

# the loops' configuration: u_regs' registers to their shadow copies in rx_logic
# (yosys names a register after the output it drives: u_regs.cal_to_o is calto_q); the flops'
# clock and data pins, not their reset tie cells
set cfg_regs [get_pins {u_regs.calcfg_q*/CLK u_regs.lmscfg_q*/CLK u_regs.cal_to_o*/CLK
  u_regs.adapt_to_o*/CLK u_regs.chk_to_o*/CLK u_regs.chk_win_o*/CLK u_regs.chk_maxerr_o*/CLK u_regs.win_o*/CLK}]
set cfg_shadows [get_pins {nvote_sh*/D settle_sh*/D vote_sh*/D turns_sh*/D hold_sh*/D cal_to_sh*/D
  adapt_to_sh*/D chk_to_sh*/D chk_win_sh*/D chk_max_sh*/D win_sh*/D}]
# an RTL that renames them stops here
if {[llength $cfg_regs] != [llength $cfg_shadows] || [llength $cfg_regs] == 0} {
  error "constraint.sdc: [llength $cfg_regs] configuration registers, [llength $cfg_shadows] shadows"
}
# The shadows load only while seq is idle, and seq leaves idle two ckw or more after the last
# write lands (doc/interfaces.md): two ckw for setup. Their load enable from u_seq stays one ckw.
set_multicycle_path -setup 2 -from $cfg_regs -to $cfg_shadows
# hold against the launching edge, as for a one-ckw path
set_multicycle_path -hold 1 -from $cfg_regs -to $cfg_shadows
