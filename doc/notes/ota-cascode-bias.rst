===========================
OTA: ota2 nfet cascode bias
===========================

With the bias branches of ota2 at 0.125 uA, a single ncn diode of
w = 0.42 um and l = 20 um left the folding nodes at 0.11 V in an operating
point of ota2 at ss and 0.12 V at tt, too little for the folding sinks. The
models stop at l = 20 um, so a longer diode was made of two devices in series
with a common gate. Two 20 um devices failed the operating point of ota2 at
ss with a singular matrix at the inner node. Two 15 um devices converge at
every corner, and with the nfet cascodes widened to w = 2 um the operating
points of ota2 put the folding nodes at 0.19 V (ss) to 0.23 V (ff).
