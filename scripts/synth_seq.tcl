# bhisti_seq synthesis to sky130_fd_sc_hd

set pdk_root /opt/pdk
if {[info exists ::env(PDK_ROOT)]} { set pdk_root $::env(PDK_ROOT) }
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# read
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/bhisti_seq.sv
yosys hierarchy -check -top bhisti_seq

# map
yosys synth -top bhisti_seq -flatten
# no low-power isolation cells
yosys dfflibmap -dont_use *lpflow* -liberty $liberty
yosys abc -dont_use *lpflow* -liberty $liberty
yosys opt_clean -purge

# write
yosys splitnets -ports
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec build/seq/bhisti_seq.v
