# ============================================================================
# lt_sar_synth.tcl   Yosys synthesis of lt_sar on sky130_fd_sc_hd
# ============================================================================
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     build/rtl

# Cells kept out of the netlist, as in the kit's flow platform
set avoid {-dont_use *probe* -dont_use *lpflow*}

# Elaborate
read_liberty -lib $liberty
read_slang rtl/lt_sar.sv --top lt_sar
hierarchy -check -top lt_sar

# Generic synthesis
synth -top lt_sar -flatten
opt_clean -purge

# Map to the kit
# ABC sizes and buffers only when it has a constraint file, so it gets the
# port drive and load of the timing script (buf_2, load in fF).
set constr [open $out/lt_sar_abc.constr w]
puts $constr "set_driving_cell sky130_fd_sc_hd__buf_2"
puts $constr "set_load 1.8"
close $constr
dfflibmap -liberty $liberty {*}$avoid
abc -D 1000 -constr $out/lt_sar_abc.constr -liberty $liberty {*}$avoid

# Stronger DAC registers
# They drive the output bridge and the trial logic, and the _1 flops give
# the slowest output edges of the block.
select -set dac_flops w:dac_p w:dac_n %u {%ci1:+[Q]} t:sky130_fd_sc_hd__df* %i
select -assert-count 20 @dac_flops
chtype -map sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfrtp_2 @dac_flops
chtype -map sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 @dac_flops

# Tie cells and cleanup
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge

# Checks and reports
check -assert -noinit
tee -o $out/lt_sar_synth.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/lt_sar_synth.v
