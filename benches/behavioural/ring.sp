* ring.sp
* ============================================================================
* ring.sp    Behavioural banded ring oscillator
* ============================================================================
* The phase integrator is held at zero in the operating point, since a
* current into a capacitor has no DC solution.
.subckt ring VDD VSS SN SP B0 B1 B2 B3 B4 P1 P2 P3
.param fastest=9.0e9 kappa=1.3 centre=0.35 first_step=0.08
bcode code VSS V = (v(B0) > {vdd/2}) + 2 * (v(B1) > {vdd/2}) + 4 * (v(B2) > {vdd/2})
+ + 8 * (v(B3) > {vdd/2}) + 16 * (v(B4) > {vdd/2})
bphase VSS phase I = (time > 0) * {fastest} * exp({kappa} * (v(SN) - {centre}))
+ / (1 + {first_step} * v(code))
cphase phase VSS 1
rphase phase VSS 1e12
bp1 P1 VSS V = {vdd/2} * (1 + tanh(4 * sin(6.283185307179586 * v(phase))))
bp2 P2 VSS V = {vdd/2} * (1 - tanh(4 * sin(6.283185307179586 * (v(phase) - 1/6))))
bp3 P3 VSS V = {vdd/2} * (1 + tanh(4 * sin(6.283185307179586 * (v(phase) - 1/3))))
.ends ring
