==============================================================
Trapezoidal 5e-4 stopped on vdd after the clamps were narrowed
==============================================================

After the Q clamp and the output latch's qi clamp were narrowed and the
clock gate's enable was stacked (failure note on the leakage with CLK held),
two runs at trapezoidal integration with reltol 5e-4 stopped with 'timestep
too small' on node vdd. The access bench stopped at 92.1 ns at slow, so five
rows had no value there. The model bench's whole-macro read with the planted
fault sae_driver_length stopped at 26.9 ns at typ, so the fault's row gave no
value and the fault counted as not caught. Every other row passed in the same
sign-off run of the working tree.

Cause: not isolated. The stops are the truncation-error stops of the
trapezoidal rule met before at the header turn-on and in the checkerboard
passes, which a small change of the netlist can move.

Fix: both runs use trapezoidal integration at reltol 3e-4, chosen against
gear at 1e-4 on hand copies of the failing decks. The access at slow then
reads 2.2446 ns against 2.2434 ns for the reference (simulation time note,
section 3), and the whole-macro read at typ 1.3861 ns against 1.3835 ns, the
faulted read 2.1377 ns against 2.1236 ns (model note, section 7). The next
sign-off run, of commit 3200347, passed every row and caught all four faults.
