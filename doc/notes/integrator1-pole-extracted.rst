=================================================
integrator1: compensation pair on the drawn plates
=================================================

On the extracted integrator1 the 75 fF compensation pair left a pole error of
+0.40% per period at tt, over the 0.3% limit (integrator1_pole, signoff sim
at tt, Cc side 5.97 um). Each plate of the drawn Ci1 carries about 150 fF to
the substrate with its routing and switch junctions, where the schematic
estimate was 70 fF. A pair sized to that total (side 8.35 um, 146 fF) went
too far and read -0.60% at tt, because part of the plate's capacitance is to
nets that move with it. The pole error fell linearly with the size of Cc
(about -0.014% per fF), and a side of 7 um (103 fF) reads +0.004% at tt,
-0.179% at ss and +0.200% at ff on the extracted netlist.

The spread over the corners follows the capacitor corner alone. At the
crossings with typical capacitors (ss 1.62 V 85 C, ff 1.62 V 85 C, ff 1.98 V
-20 C) the error stays within 0.009%, while ss with capacitors low reads
+0.213% and ff with capacitors high -0.196%. The kit's corner scales the
MIM pair but not the extracted wiring that it cancels, so the pair runs
short with low capacitors and long with high ones. Matching that tracking
would need a compensation capacitor made of wiring instead of MIM, which is
not done here; the remaining error is 0.20% of the 0.3% allowed.
