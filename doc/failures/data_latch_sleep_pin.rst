==========================================
Data pins fed the periphery rail asleep
==========================================

Asleep at fast, 1.32 V, 85 C with A, CE, WE and every D pin high, the leakage
bench drew 16,566 nA against the specification's 384 nA (run in_leak_old,
extracted array, schematic periphery). The pins themselves supplied 16,114 nA,
1,007 nA for each D pin, VDD and VDDA 452 nA, and VDDP sat at 1.017 V instead
of 4 mV. With every pin low the same run read 380.0 nA.

Cause: the pass gate of each data latch had its PMOS source on the D pin and
its n-well on VDDP. With the header off, a high pin forward-biased that
junction and raised VDDP to a diode drop below the pin. The periphery then ran
from the data drivers, and with CLK running the periphery clock buffer switched
on that supply. No bench held an input high asleep, so the path went unseen.

Fix: the latch takes D through a clocked inverter, so every D pin reaches only
gates. Q is taken from the storage node through the output inverter, and the
keeper is a clocked inverter from Q, which keeps ten devices. The same case
then draws 382.4 nA, of which 3.6 nA is gate current from the pins, and VDDP
stays at 4.2 mV (run in_leak_new). The leakage bench now runs the sleeping
macro with its inputs low and high and counts the current of each pin held
high.
