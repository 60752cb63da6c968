========================= ============ ============= ========== ========
Setting                   Wake-up (ns) VDDP at the   VDDP ramp  CPU (s)
                                       request (mV)  (ns)
========================= ============ ============= ========== ========
gear 3e-4 with klu        stopped      stopped       stopped    110
gear 3e-4 without klu     stopped      stopped       stopped    117
gear 2e-4 with klu        30.649       10.60         4.095      124
gear 1e-4 with klu        30.645       10.60         4.101      165
========================= ============ ============= ========== ========

Both runs at reltol 3e-4 stopped at 36.97 ns, the first being the CI run.

Fix: the wake bench runs at gear with reltol 2e-4, which agrees with the
sign-off setting of 1e-4 to 4 ps of wake-up at fast. The header and its gate
driver were resized for leakage in the same change set (header sizing note),
which is the likely reason that the old setting no longer held, but no run
isolated it.
