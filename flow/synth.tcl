# SYNTHESIS
# ABC's own mapping for delay gave 8,872 cells where the flow's speed script gave 11,473, and
# detailed routing costs in proportion to the cells, so the flow is handed this netlist instead.
# The steps after mapping are the flow's own. Environment: HS_RTL, HS_LIBERTY, HS_OUT.
yosys -import

set liberty $::env(HS_LIBERTY)
set out $::env(HS_OUT)

# the platform's DONT_USE_CELLS
set dont_use {}
foreach cell {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2} {
    lappend dont_use -dont_use $cell
}

set constraints [open $out/abc.constr w]
puts $constraints "set_driving_cell sg13g2_buf_4"
puts $constraints "set_load 6.0"
close $constraints

read_liberty -lib $liberty
read_slang --top hs_logic {*}$::env(HS_RTL)
hierarchy -check -top hs_logic
synth -flatten -top hs_logic
chformal -remove
delete t:\$print

# registers take the names of the wires they drive, as in the flow's own synthesis, so that the
# SDC finds them
yosys rename -wire
opt -purge

dfflibmap -liberty $liberty {*}$dont_use
opt
setundef -zero

# CKL period
abc -liberty $liberty {*}$dont_use -constr $out/abc.constr -D 3200

splitnets
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X

tee -o $out/synth_check.txt check
tee -o $out/synth_stat.txt stat -liberty $liberty
check -assert -mapped
write_verilog -nohex -nodec $out/hs_logic.v
