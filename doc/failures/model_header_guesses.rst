===========================================
Model header run stopped on its new guesses
===========================================

After the operating-point guesses of the model bench were written again on
the final netlists (make model-nodesets, run mdl_guesses), the header run of
the model bench stopped at fast with 'timestep too small' on node vdd at
3.9 ns (run mdl_fast, first attempt), while the other four corners ran.

Cause: not isolated. The new header guesses hold 82 more nodes than the old
ones, among them the nodes of the clock delay, where ngspice warned of a
singular matrix at a gate node just before the stop.

Fix: the header guesses of commit d02ef77 are kept, and the four other guess
files are the new ones. All five corners then ran, with the same figures at
typ, slow, sf and fs as with the new header guesses (runs mdl_typ to mdl_fs).
