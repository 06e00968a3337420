================================
Phase generator: complement skew
================================

Each phase was first driven by an inv_1 pair (true phase) and a single inv_1
(complement) from the same NOR output. In phase_timing at ss the complement
led or lagged its phase by up to 0.7 ns. Replacing the pair by buf_1 to save
cells raised the skew to 1.0 ns at ss, and an einvp_1 complement driver (tied
enabled) raised it to 1.6 ns. The two outputs switch on opposite edges, so
one edge races the pfet of one driver against the nfet of the other, and the
hvt pfets of the cells are weak at ss, 1.62 V and -20 C. The einvp_1 stack
slowed the rising edge of the complement far more than its falling edge.

The true phase is now driven by buf_1 and the complement by clkinv_1, whose
wide pfet and narrow nfet compensate the extra stage of buf_1. phase_timing
read a worst skew of 0.33 ns at tt, 0.79 ns at ss and 0.22 ns at ff on the
38-cell generator, which has the same drivers as the present 28-cell one.
phase_timing pairs each phase with its complement at the worse of the two
edges, so the skew is already inside every gap figure.
