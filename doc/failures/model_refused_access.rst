==========================================
Refused accesses wrote x over the model
==========================================

The directed cases of the model (model note, section 4.1) failed 11 of 56
runs on the model as it stood (run mc_old). Asleep, in DRAIN and in WAKE, a
CE raised 0.1 ns after an edge turned every row that the address could
select into x, although READY was low or CLAMP high at that edge. A release
of RST_N 20 ps after the removal time let the sequencer step on that edge.
With the synthesised sequencer, a release inside recovery or removal and a
short RST_N pulse left a known state.

Cause: the model applied READY and CLAMP to the CE it took at the edge, and
the hold rule then overwrote that CE with x when CE moved inside the hold
window, so the refusal was lost. The sequencer's clock was delayed by the PD
hold time and RST_N was not. The forced x of the state bits was released
after 1 ps, which the RTL's variables kept but the kit cells' outputs did
not.

Fix: READY and CLAMP are taken at the edge and applied at the end of the
hold window. The sequencer sees a release of RST_N by the PD hold time late.
The forced state is held until RST_N falls to 0. The first version of the
last change released the force at once, because RST_N feeds the sequencer
through a continuous assignment whose re-evaluation at the release gave the
release process a spurious event on the delayed reset. The release now acts
on RST_N itself. All 56 runs pass (run mc_new), and the logic bench still
reads 0 failed checks in both views.
