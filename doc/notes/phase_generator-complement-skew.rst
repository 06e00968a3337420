Phase generator complement skew
===============================

1 Failure
---------

Each phase was first driven by an inv_1 pair (true phase) and a single
inv_1 (complement) from the same NOR output. In the phase_timing testbench
the complement led or lagged its phase by up to 0.7 ns at ss. Replacing the
pair by buf_1 to save cells raised the skew to 1.0 ns at ss, and an
einvp_1 complement driver (tied enabled) raised it to 1.6 ns.

2 Cause
-------

The two outputs switch on opposite edges, so one edge races the pfet of one
driver against the nfet of the other. The hvt pfets of the cells are weak
at ss, 1.62 V, -20 C. The einvp_1 stack slowed the complement's rising edge
far more than its falling edge.

3 Fix
-----

The true phase is driven by buf_1 and the complement by clkinv_1, whose
wide pfet and narrow nfet compensate the extra stage of buf_1. The worst
skew is 0.33 ns at tt, 0.79 ns at ss and 0.22 ns at ff. The gaps of the
testbench pair each phase with its complement at the worse of the two
edges, so the skew is already inside every gap figure.
