====================================
Bias: supply sensitivity of the core
====================================

With the outputs cascoded, a DC run of the schematic at tt still showed the
output current rising by 3.5% from 1.62 V to 1.98 V. The drain of the
four-unit side followed pbias and the supply. A longer pfet mirror
(l = 4 um) brought this only to 3.0% in the same run and was not kept. A
cascode on the four-unit side (xmc2a to xmc2d) brought it to 1.1%.
