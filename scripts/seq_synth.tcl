# ------------------------------------------------------------------------------
# seq_synth.tcl        synthesis of the sequencer and isolation bit
# ------------------------------------------------------------------------------
# Run as 'yosys -c scripts/seq_synth.tcl' from the project's root, so that the
# Liberty path follows PDK_ROOT.

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

file mkdir build/seq

# ==== sram_seq ================================================================
yosys read_liberty -lib $liberty
yosys read_slang rtl/sram_seq.sv
yosys hierarchy -check -top sram_seq
yosys synth -top sram_seq -flatten

# ABC took an lpflow isolation buffer for plain logic, so those cells are kept out
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X

# CLAMP drives 64 wordline clamps, the clock gate and 32 SR latches
yosys chtype -set sky130_fd_sc_hd__dfstp_4 w:CLAMP %ci1 t:sky130_fd_sc_hd__dfstp_1 %i

yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr build/seq/sram_seq.v

# ==== sram_iso ================================================================
yosys design -reset
yosys read_liberty -lib $liberty
yosys read_slang rtl/sram_iso.sv
yosys hierarchy -check -top sram_iso
yosys synth -top sram_iso -flatten
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys check -assert
yosys write_verilog -noattr build/seq/sram_iso.v
