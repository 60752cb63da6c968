======================================
Clock gate drew current from the clock
======================================

The first clock gate drew 18 nA more from VDD with CLK running than with CLK
held low, asleep at fast, 85 C.

Cause: in the GCLK gate the CLK transistor sat at the VSS end of the series
stack. A falling CLK kicked the stack node below VSS, which turned the holding
transistor on and pumped charge from VDD.

Fix: in every series stack the holding device sits at the rail end and the
CLK device at the output. The difference fell to 1.3 nA.
