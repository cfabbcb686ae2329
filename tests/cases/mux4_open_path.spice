* ----------------------------------------------------------------------------
* mux4_open_path.spice  stand-in routing mux whose I2 path never conducts
* ----------------------------------------------------------------------------

* The wrapper sets rise_i0 to rise_i3 and fall_i0 to fall_i3. Each path copies
* its input through two delay lines, one of its rise delay and one of its fall
* delay, and takes its rise from the first and its fall from the second. Every
* line is terminated in its own impedance, so nothing is reflected onto I.
.subckt bf_mux4 I0 I1 I2 I3 S0 S1 Z VDD VSS
TR0 I0 VSS r0 VSS Z0=50 TD={rise_i0}
RR0 r0 VSS 50
TF0 I0 VSS f0 VSS Z0=50 TD={fall_i0}
RF0 f0 VSS 50
BP0 p0 VSS V = {rise_i0 > fall_i0} ? min(v(r0, VSS), v(f0, VSS)) : max(v(r0, VSS), v(f0, VSS))

TR1 I1 VSS r1 VSS Z0=50 TD={rise_i1}
RR1 r1 VSS 50
TF1 I1 VSS f1 VSS Z0=50 TD={fall_i1}
RF1 f1 VSS 50
BP1 p1 VSS V = {rise_i1 > fall_i1} ? min(v(r1, VSS), v(f1, VSS)) : max(v(r1, VSS), v(f1, VSS))

TR2 I2 VSS r2 VSS Z0=50 TD={rise_i2}
RR2 r2 VSS 50
TF2 I2 VSS f2 VSS Z0=50 TD={fall_i2}
RF2 f2 VSS 50
BP2 p2 VSS V = 0

TR3 I3 VSS r3 VSS Z0=50 TD={rise_i3}
RR3 r3 VSS 50
TF3 I3 VSS f3 VSS Z0=50 TD={fall_i3}
RF3 f3 VSS 50
BP3 p3 VSS V = {rise_i3 > fall_i3} ? min(v(r3, VSS), v(f3, VSS)) : max(v(r3, VSS), v(f3, VSS))

BZ Z VSS V = v(S1, VSS) > 0.5 * v(VDD, VSS) ? (v(S0, VSS) > 0.5 * v(VDD, VSS) ? v(p3, VSS) : v(p2, VSS))
+                                           : (v(S0, VSS) > 0.5 * v(VDD, VSS) ? v(p1, VSS) : v(p0, VSS))
.ends bf_mux4
