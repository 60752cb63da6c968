# ==============================================================================
# constraint.sdc  Timing constraints of the sequencer
# ==============================================================================

current_design sequencer

source $::env(PIN_TIMING)

set period 10.0

# ------------------------------------------------------------------------------
# Corner values
# ------------------------------------------------------------------------------

# The sign-off timing sets sdc_corner and loads one Liberty corner. The flow
# loads both corners in one session, so it takes the fast figure for the early
# and the slow one for the late clock, and the smaller of each pin window.
if {[info exists ::sdc_corner]} {
  set latency_early [set clock_latency_${::sdc_corner}_ns]
  set latency_late  $latency_early
  foreach window {pd_setup pd_hold rst_recovery rst_removal} {
    set $window [set ${window}_${::sdc_corner}_ns]
  }
} else {
  set latency_early $clock_latency_fast_ns
  set latency_late  $clock_latency_slow_ns
  foreach window {pd_setup pd_hold rst_recovery rst_removal} {
    set $window [expr {min([set ${window}_slow_ns], [set ${window}_fast_ns])}]
  }
}

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# The sequencer's clock comes through the clock gate, a leaf cell outside the
# flow, so its measured CLK-to-GCLK delay is the source latency. The timing
# derate below does not reach a source latency, so the latency carries it here.
create_clock -name clk -period $period [get_ports clk]
set_clock_latency -source -early [expr {0.95 * $latency_early}] [get_clocks clk]
set_clock_latency -source -late  [expr {1.05 * $latency_late}]  [get_clocks clk]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# PD and RST_N are timed from CLK at the macro's pin, so the delays include
# the latency and the gate's delay counts against every window. They arrive at
# the latest their guarded setup or recovery before the next edge, and leave
# at the earliest their guarded hold or removal after it.
set pin_edge {-clock clk -source_latency_included -network_latency_included}
set_input_delay -max [expr {$period - $pd_setup}]     {*}$pin_edge [get_ports pd]
set_input_delay -max [expr {$period - $rst_recovery}] {*}$pin_edge [get_ports rst_n]
set_input_delay -min $pd_hold                         {*}$pin_edge [get_ports pd]
set_input_delay -min $rst_removal                     {*}$pin_edge [get_ports rst_n]

# The READY latch's removal is not checked. Its D is grant, which the same
# RST_N holds at 0, so the latch gives 0 whether the release comes before or
# after it closes. Recovery and the flip-flops' removal stay checked.
set_false_path -hold -from [get_ports rst_n] -to [get_pins ready_latch/RESET_B]

# ------------------------------------------------------------------------------
# Output loads in pF
# ------------------------------------------------------------------------------

# Wire loads of the power control and the blocks, with 1.54 fF for every um
# of 0.13 um gate (sg13g2_inv_1 input over its width) and 2.0 fF at 0.2 um.
#   SLEEP  50 fF wire, 16 Q clamps of 0.5 um, header and clock gate inputs
#   CLAMP  76 fF wire, 16 output latches of 0.45 um, 17 word-line clamps of
#          0.3 um, the CE and WE reset inverter (sg13g2_inv_1, 2.9 fF)
#   READY  15 fF wire, the CE gate (sg13g2_and2_1 input B, 2.5 fF)
set_load 0.064 [get_ports sleep]
set_load 0.098 [get_ports clamp]
set_load 0.018 [get_ports ready]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
