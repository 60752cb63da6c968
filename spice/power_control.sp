* power_control.sp  Clock gate, sequencer and periphery header
* ==============================================================================

.include ../build/xschem/clock_gate.spice
.include ../build/xschem/header.spice
.include ../build/sequencer/sequencer.spice

* ------------------------------------------------------------------------------
* Power control
* ------------------------------------------------------------------------------

* SLEEP and CLAMP come straight from sequencer flip-flops, so they never
* glitch. A buffer on either would leak more than the flip-flop at fast 85 C.
.subckt power_control CLK PD RST_N SLEEP CLAMP READY VDD VDDP VSS
xgate      CLK  PD SLEEP GCLK VDD VSS                clock_gate
xsequencer GCLK PD RST_N SLEEP CLAMP READY VDD VSS   sequencer
xheader    SLEEP VDD VDDP VSS                        header
.ends power_control

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* SLEEP and CLAMP run across the column and row periphery, READY to the pin
.subckt power_control_wires SLEEP CLAMP READY VSS
xcsleep SLEEP VSS cparasitic c=40f
xcclamp CLAMP VSS cparasitic c=60f
xcready READY VSS cparasitic c=15f
.ends power_control_wires
