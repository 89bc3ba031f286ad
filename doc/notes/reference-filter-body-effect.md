# Reference filter and feedback gate with the well at VDD

The replica that sets the gate of the CSP feedback PMOS, and the PMOS that filters VREF_IN,
first had their wells at VDD. With the source near 0.7 V the body effect raised |V_T| to about
1.2 V, so the 5 nA replica could not conduct, VB_FB went to ground and the operating point did
not converge.

Fix: each of these PMOS sits in its own well, tied to its source (VR in the bias block, the
switch side FB in the CSP core), so the replica and the devices it biases see the same V_T.
