===========================================================
PD setup failed in the flow, and the flow resized to fix it
===========================================================

With the largest input delay of PD and RST_N set to the period less their
guarded setup and recovery, and the clock's source latency carrying the 5 %
derate, the first flow run read -0.0047 ns of setup slack at slow and two
uncovered cells (run fl_trial). The floorplan step's timing repair had sized
the CLAMP and grant gates up to sg13g2_a21oi_2 and sg13g2_nor3_2, which no
transistor bench simulates.

Cause: the path from PD through the SLEEP gate and its inverter to the SLEEP
flip-flop needs 0.215 ns of setup in the kit's slow Liberty at 125 C, and
arrives 0.205 ns after the PD that the pin search found at 85 C. The guarded
PD setup of 0.26 ns left too little for both. The stock flow repairs setup
in the floorplan step whatever the other repair switches say.

Fix: every synthesised cell is marked as not to be touched before the
floorplan (flow/keep_cells.tcl), which gave -0.0070 ns with the cells as
synthesised and no uncovered cell (run fl_trial2). The datasheet's PD setup
then moved, not the gate: the pin timing generator gives PD setup a guard
band of 60 ps, 0.27 ns at slow and 0.13 ns at fast.
