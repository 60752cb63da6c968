# ==============================================================================
# synth.tcl  Synthesise the sequencer to sg13g2 standard cells
# ==============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# ------------------------------------------------------------------------------
# Read and elaborate
# ------------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang rtl/sequencer.sv
hierarchy -check -top sequencer
synth -top sequencer -flatten

# ------------------------------------------------------------------------------
# Map to kit cells
# ------------------------------------------------------------------------------

# Enables become multiplexers and the set flip-flop a reset one between
# inverters, so that one flip-flop type and one latch type remain.
dfflegalize -cell {$_DFF_PN0_} 01 -cell {$_DLATCH_P_} x

# The flip-flops with Q_N and the scan and set-reset cells leak more at the
# fast corner and add nothing here.
dfflibmap -liberty $liberty -dont_use *dfrbp_* -dont_use *sdf* -dont_use *dlygate*
abc -liberty $liberty -dont_use *dlygate* -dont_use *sighold* -dont_use *antenna*
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
opt_clean -purge

check -assert
stat -liberty $liberty

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

file mkdir build/sequencer
write_verilog -noattr -noexpr -nohex -nodec build/sequencer/sequencer.v
