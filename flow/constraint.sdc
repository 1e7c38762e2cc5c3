current_design hs_logic

# CLOCKS
create_clock -name CKL -period 3.2 [get_ports CKL]
create_clock -name CKC -period 40 [get_ports CKC]
set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold 0.02 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Commands and counts cross between the two clocks only through hs_sync or behind a
# synchronised handshake, and codes and tables change only while the detector is held. The
# count bins are static while CKC reads them, so the bins to CKC are cut here, and the bin
# address is a CKC register timed in one CKC cycle through the read multiplexer.
set_clock_groups -asynchronous -group [get_clocks CKL] -group [get_clocks CKC]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# DEMUX OUTPUTS
# Bench lane, CI run of commit 866c9c4, least capture setup and hold at the logic's edges:
# typical 956 / 1350 ps, slow 979 / 1312 ps, fast 917 / 1377 ps. The lane samples at the
# CKL pin plus 150 ps of estimated tree delay, so each output is stable from 0.150 - 0.917
# to 0.150 + 1.312 ns about the CKL pin edge that captures it, taking the least of each
# side over the corners. The input delays count from the edge before or at the capture.
set demux_outputs [get_ports {Q[*]}]
set demux_setup 0.917
set demux_hold 1.312
set lane_tree 0.150
set demux_latest [expr {3.2 + $lane_tree - $demux_setup}]
set demux_earliest [expr {$lane_tree + $demux_hold}]

set_input_delay -clock CKL -max $demux_latest $demux_outputs
set_input_delay -clock CKL -min $demux_earliest $demux_outputs
set_input_delay -clock CKL -clock_fall -max $demux_latest $demux_outputs -add_delay
set_input_delay -clock CKL -clock_fall -min $demux_earliest $demux_outputs -add_delay

# Each Q pin reaches both capture registers through the ORDER swap. QE changes in step with
# the falling edge and QO with the rising one, and a group's order bit is set exactly when
# its divider started in the other phase, so each register is timed only against the
# demux timing of its own edge.
set_false_path -rise_from [get_clocks CKL] -to [get_pins -of_objects [get_cells {datapath.even_capture*}] -filter "direction == input && name == D"]
set_false_path -fall_from [get_clocks CKL] -to [get_pins -of_objects [get_cells {datapath.odd_capture*}] -filter "direction == input && name == D"]

# HELD REGISTERS
# ORDER and SIGNS are written only while RUN is low, and the detector takes data
# DETECTOR_SETTLE CKL cycles after it sees RUN through its synchroniser. HALF and BSEL are
# taken only while EN is low, when CKL is stopped and its domain is held in reset, and BSEL
# reaches the lane alone. Codes (CODE to D) and tables (TABLE to SIGNS) stay on CKC and are
# timed there in one cycle.
set_false_path -from [get_cells {registers.ORDER* sign_table.SIGNS* registers.HALF*}] -to [get_clocks CKL]

# CONFIGURATION PORT
set host_inputs [get_ports {ADDR[*] WDATA[*] WRITE RSTN}]
set_input_delay -clock CKC -max 10 $host_inputs
set_input_delay -clock CKC -min 0 $host_inputs

# OUTPUTS
# WORD goes to a CKL register beside the lane, which leaves a third of the period to the
# wire and its setup. The CKC outputs drive the lane's static controls and the host, which
# read them many CKC cycles later, so a quarter of the period is given away.
set_output_delay -clock CKL -max 1.0 [get_ports {WORD[*] WORD_VALID}]
set_output_delay -clock CKL -min 0 [get_ports {WORD[*] WORD_VALID}]

set control_outputs [get_ports {D[*] EN CAL HALF BSEL RDATA[*] LOCKED CAL_FLAG[*] ERRORS[*]}]
set_output_delay -clock CKC -max 10 $control_outputs
set_output_delay -clock CKC -min 0 $control_outputs
