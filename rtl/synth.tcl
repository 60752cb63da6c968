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

# The flip-flops keep their asynchronous reset and the READY latch its reset
# and low-active gate, which the kit has as dfrbpq and dllrq.
dfflegalize -cell {$_DFF_PN0_} 01 -cell {$_DLATCH_NN0_} 01

# The next-state gates are placed by hand in the RTL, each in its least
# leaking sleep state. For any logic left to ABC, only cells with a low sleep
# leakage at ff, 1.32 V, 85 C are offered (kit cell leakage table). AND, OR
# and multiplexer cells leak 5 to 13 nA in the sleep state and the NAND with
# an inverted input 10.6 nA, against 1.3 to 6.6 nA for the NOR gates that
# replace them. ABC needs a buffer in the library, so buf_1 stays offered.
set unused {
  *_2 *_4 *_8 *_16 *a21o_* *a221oi* *a22oi* *sg13g2_and* *sg13g2_or* *mux* *xor* *xnor*
  *ebufn* *einvn* *nand3* *nand4* *nor3* *nor4* *nand3b* *nand2b* *dly* *sighold*
  *antenna* *lgcp* *dfrbp_* *sdf* *dlh* *dllr_* *decap* *fill*
}
set dont_use {}
foreach pattern $unused { lappend dont_use -dont_use $pattern }

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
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
