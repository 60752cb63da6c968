=====================================
Looser gear settings in sleep benches
=====================================

Gear integration at reltol 5e-4 kept the wake, pd_entry, retention and
reset_asleep figures within 0.11 % of gear at 1e-4 at each bench's worst
corner, and took 60 to 90 % of the CPU time of gear at 3e-4. At other
corners it stopped with 'timestep too small' on node vdd between 28 and 38
ns, where the header turns on and charges VDDP and its MIM decap through the
0.5 ohm bench source (wake at typ and sf, pd_entry at slow, retention at
typ, wake_reset at typ; runs lead_g5_* and lead_wr_g5).

Cause: the turn-on current step on the stiff supply node, the same failure
as the trapezoidal rule's, which a check at the worst corner of the figure
alone does not find.

Fix: wake, pd_entry, retention and wake_reset keep gear at 3e-4. Only
reset_asleep, which runs at the typical corner alone and held there, moved
to 5e-4. A setting is now tried at every corner of the bench before it is
taken.
