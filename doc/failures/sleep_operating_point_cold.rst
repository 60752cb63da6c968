====================================================
Sleep operating point not found at ss and -40 C
====================================================

The wake bench found no operating point at ss, 1.08 V, -40 C, a crossing
outside the signed-off corners (extracted array). With the sparse solver gmin
stepping ran until the run was stopped at 30 minutes. With KLU dynamic and true
gmin stepping, source stepping and the transient fallback all failed, with
singular-matrix warnings on inner nodes of the sequencer's kit gates.

Cause: asleep, the periphery rail and every node on it sit near 0 V, and the
inner node between two series devices that are both off is held by nothing
but their off currents. At ss and -40 C these are of the order of 1e-19 A, so
the conductance of such nodes is lost against the rest of the matrix.

Fix: none in the circuit, which is not at fault. A copy of the run with
rshunt=1e12 converged and woke in 31.73 ns with no wrong bit, while 1e13 and
1e15 ohm did not converge. At sf and -40 C the same shunt halved VDDP at the
wake request (32.0 to 15.5 mV) and left the wake-up time unchanged, so the
shunt is kept out of the wake deck, and VDDP at ss and -40 C stays a low
estimate.
