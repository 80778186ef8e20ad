# Encoder synthesis to sky130_fd_sc_hd

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# read the cell views and the design
read_liberty -lib $liberty
read_slang rtl/encoder.sv --top encoder

synth -top encoder -flatten

# map flip-flops and logic
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# tie constants and check
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
stat -liberty $liberty

write_verilog -noattr -noexpr build/encoder/encoder_mapped.v
