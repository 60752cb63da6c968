* timing_control.sp  Clock delay, replica timing and phase gates
* ==============================================================================

.include ../build/xschem/clock_delay.spice
.include ../build/xschem/replica_detect.spice
.include ../build/xschem/control_logic.spice
.include ../build/xschem/row_nor.spice
.include ../build/xschem/wl_driver.spice
.include ../build/xschem/wl_clamp.spice

* ==============================================================================
* timing_control
* ==============================================================================
.subckt timing_control CLKP CE_Q WE_Q RBL RWL PRE_N WLEN_N SAE WEN CLAMP VDDP VSS

* decode-matched clock
xdelay   CLKP   CLK_D  VDDP   VSS                    clock_delay

* replica precharge and DONE detector
xdetect  RBL    CLK_D  WE_Q   DONE   VDDP VSS        replica_detect

* phase gates
xlogic   CLKP   CLK_D  CE_Q   WE_Q   DONE   RWL    WLEN_N SAE WEN PRE_N VDDP VSS control_logic

* replica word line, the same NOR and driver as a row with both predecode lines selected
xrnor    VSS    VSS    WLEN_N rwl_in VDDP VSS        row_nor
xrdrv    rwl_in RWL    VDDP   VSS                    wl_driver
xrclamp  RWL    CLAMP  VSS                           wl_clamp

.ends timing_control

* ==============================================================================
* Wire loads of the timing control
* ==============================================================================
* RWL and RBL wire is in sram_array_wires, and SAE, WEN and PRE_N along the
* columns in column_io_wires. What is left is the run from the control corner.
.subckt timing_control_wires CLKP CE_Q WE_Q RBL RWL PRE_N WLEN_N SAE WEN CLAMP VDDP VSS
xc_sae    SAE    VSS cparasitic c=3f
xc_wen    WEN    VSS cparasitic c=3f
xc_pre_n  PRE_N  VSS cparasitic c=3f
xc_rbl    RBL    VSS cparasitic c=1f
.ends timing_control_wires
