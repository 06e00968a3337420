============================
Bias: output mirror accuracy
============================

1 Output error against pin voltage
==================================

Without cascodes the output mirrors sat at a drain voltage of 0.8 V to
1.5 V while xmn1 sat at its gate voltage of 0.63 V. At tt the outputs were
2.4% high with the pin at vdd - 0.8 V and 4.1% high at vdd - 0.5 V, and
5.2% high at 1.98 V. Nfet cascodes were added on the outputs and on the unit
side of the core (xmc1), biased from a diode (xmcb) at 0.88 V, so that the
output mirrors and xmn1 share a drain voltage of 0.2 V. The error is now
below 0.06% over the pin range at every corner.

2 Supply sensitivity of the core
================================

With the outputs cascoded, the output current still rose by 3.5% from
1.62 V to 1.98 V at tt, because the drain of the four-unit side follows
pbias and the supply. A longer pfet mirror (l = 4 um) only brought this to
3.0% and was not kept. A cascode on the four-unit side (xmc2a to xmc2d)
brought it to 1.1%.
