============================
Bias: output mirror accuracy
============================

Without cascodes the output mirrors sat at a drain voltage of 0.8 V to 1.5 V
while xmn1 sat at its gate voltage of 0.63 V. DC runs of the schematic at tt
read the outputs 2.4% high with the pin at vdd - 0.8 V, 4.1% high at
vdd - 0.5 V, and 5.2% high at 1.98 V. Nfet cascodes were added on
the outputs and on the unit side of the core (xmc1), biased from the diode
xmcb, so that the output mirrors and xmn1 share one drain voltage. The error
is now below 0.06% over the pin range at every corner (see the note
'Bias: beta-multiplier current reference', section 3).
