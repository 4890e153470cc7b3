************************************************************************
* ideal_maj3_x1.spice  majority cell of known charges, for the tests
************************************************************************

* Stands in for the extracted maj3_x1. Each input is a bare capacitor, the
* output is switched to the rails through 5 kOhm, and a resistor joins the
* rails, so capacitance, energy and leakage can be worked out on paper.

.SUBCKT maj3_x1 X A B C VDD VSS
CA    A VSS 5f
CB    B VSS 3f
CC    C VSS 2f

* majority decision, free of supply current
BM    m 0 V = 1 / (1 + exp(-40 * ((V(A) + V(B) + V(C)) / V(VDD) - 1.5)))

* output conductances to the rails, smooth so that every edge is resolved
BUP   VDD X   I = (V(VDD) - V(X)) * V(m) / 5k
BDN   X   VSS I = (V(X) - V(VSS)) * (1 - V(m)) / 5k
CX    X   VSS 2f

* standing current
RLEAK VDD VSS 1meg

.ENDS
