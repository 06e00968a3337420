=============================
OTA: integrator1 reset switch
=============================

With ota1 and ota2 fed by a 1 uA bench current in place of the bias cell,
integrator1_settling read 9.9% at ss. out1 settled within 0.1 mV in every
transfer of that run, so the error did not come from the OTA. The reset
switch across Ci1 (xnrst and xprst, w = 0.5 um and 1 um) discharged Ci1 with
a time constant of about 0.4 us, and rst falls about 1 us after the last
packet of the reset. The fast run therefore started its transfers 3.7 mV
away from the slow run. With the switch eight times wider, integrator1_settling
read 0.067% at ss. xnrst and xprst in integrator1_feedback are now
w = 4 um and 8 um.
