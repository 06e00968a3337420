=================================
OTA: ota1 in integrator1_settling
=================================

With ota1, ota2 and an ideal 1 uA bias in place of the stand-ins,
integrator1_settling read 9.9% at ss. out1 settles within 0.1 mV in every
transfer, so the error does not come from the OTA. The reset switch across
Ci1 (xnrst and xprst, w = 0.5 um and 1 um) discharges Ci1 with a time
constant of about 0.4 us, and rst falls about 1 us after the last packet of
the reset, so the fast run starts its transfers 3.7 mV away from the slow
run. With that switch eight times wider in a scratch copy of
integrator1_feedback, the bench reads 0.067%.

With the bias cell in place of the ideal sinks (0.733 uA at ss), the same
setup read 0.145%. Here out1 starts to move about 2 ns before the bench
clock reaches 10% of its edge, and the slow run, printed every 16 ns,
interpolates across that movement differently. Taken 10 ns before the
clock edge, the error is 0.060%.
