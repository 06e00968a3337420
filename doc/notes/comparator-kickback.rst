===========================
Comparator: kickback offset
===========================

1 Design
========

The comparator sees out2 as its inp and vcm as its inn. It decides in phase
2, after p1 has opened, so only Ci2 faces vg2 and out2 offers about 0.15 pF
at 100 to 300 MHz, most of it ota2's 0.1 pF load capacitor. inn is driven through 100 Ohm and recovers within
picoseconds. The charge that the input pair draws at the evaluate edge
therefore moves out2 alone, and acts as an offset of the comparator. It does
not change the charge of integrator 2, because vg2 holds its charge and ota2
returns out2 within about 0.5 us.

The charge comes from three sources: the overlap capacitance of the pair as
the tail falls from vdd, the channel that forms as the pair turns on, and the
overlap capacitance of the drains as da and db fall. The pair is therefore
the smallest device of the kit (0.42 um by 0.15 um).

2 Results
=========

comparator_decision reads the kickback on out2 - vcm at each decision. The
pair length was chosen when out2 offered about 50 fF, before ota2 carried
its load capacitor. The figures of that choice are given below (tt,
schematic).

==========  ===============  ====================
Pair l      kickback_mv      kickback_decision_mv
==========  ===============  ====================
0.15 um     10.6             10.4
0.3 um      16.0             15.7
0.5 um      23.7             23.0
==========  ===============  ====================

kickback_mv is the largest move within 50 ns of the evaluate edge, and
kickback_decision_mv the largest before ready rises. With the 0.15 um pair
the kickback is 8.0 mV at ss and 12.8 mV at ff, and the decision threshold
lies between 5 and 7 mV of out2 - vcm at tt, ss and ff. Both integrators
shape an offset of this size.

With Cin2 and Cd left on vg2, as in phase 1, the same comparator kicked out2
by 4.8 mV at tt. That load is not the one the comparator decides against.

With ota2's load capacitor, comparator_decision reads a kickback of 3.6 mV
at tt, 2.6 mV at ss and 4.7 mV at ff (signoff sim on commit 1d737cf, the
note 'ota2: phase margin in integrator 2's hold phase').

3 First cut
===========

The first cut had a 1 um input pair and a minimum tail, and its bench fed
inp through 1 kOhm. It decided +1 mV as 0 three times out of twelve and
kicked inp by 27 mV. A 0.42 um by 4 um tail and a 0.42 um by 0.5 um pair
brought the kick down in that bench. In the loop the long tail failed (see
the note 'Comparator: undecided periods in loop'), and with the real out2
source that comparator kicked out2 by 21 mV at tt.
