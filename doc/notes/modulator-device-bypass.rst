=========================================
Modulator: device bypass at the ff corner
=========================================

With device bypass on (``.options bypass=1``), a 20-period modulator_dc run
took 7.3 s at tt, a quarter less than without it. At ff the same deck took
more than ten times as long, and a 6 us run held 1643 time points against
168 without bypass (schematic, 6 us transient at ff). The internal node of
the second cell of each delay line bounced between 1.98 V and 2.0 V at every
step, because a bypassed device keeps its old currents while its terminals
move. Bypass is left off in every bench. The looser absolute tolerances
(abstol 1e-11, vntol 1e-5) are kept in modulator_dc. They saved about a
tenth of the CPU time of a 20-period run at tt, measured with bypass on;
their saving without bypass was not measured.
