* Independent pin-capacitance deck for a level-sensitive latch: plain deck text kept apart from
* the product's deck builder (etchsizer.sim.pincap).
*
* Four copies of the latch, each with one pin ramped by an ideal source through a 0 V sense
* source in series with the pin (the product integrates its ramp source's own current):
*   dcap  D ramps up then down; the clock pin sits at its active level (transparent)
*   c0    the clock pin ramps: active -> inactive -> active; D held at 0
*   c1    the same with D held at 1
* Each edge's charge is the integral of the sense current from the start of its ramp to the
* next ramp (or the end): every node has settled, so the charge is the pin's whole charge.
* Times are expressions of .param values; the test divides each charge by vdd.
*
* Filled in by tests/test_latch_report.py (string.Template): lib, section, temp, vdd, netlist,
* cell, on (clock active level, 0 or 1), ramp (ns, rail to rail), t1 (first edge, ns), window
* (ns), load (pF), gmin (S).
* Port order of ${cell}: D CK Q VPWR VGND VPB VNB (a wrapper subcircuit the test writes puts
* any latch's ports in this order).

.lib ${lib} ${section}
.temp ${temp}
.include ${netlist}
.param vdd=${vdd} on=${on}
.param t1=${t1}e-9 window=${window}e-9 ramp=${ramp}e-9
.param t2={t1+window} tend={t1+2*window}

vp vp 0 {vdd}
vck_on ckon 0 {on*vdd}
vd_hi dhi 0 {vdd}

* D ramps, clock held active
vsrc_d sd 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
vsense_d sd pd 0
xdcap pd ckon qd vp 0 vp 0 ${cell}
cld qd 0 ${load}e-12

* clock ramps from its active level and back; D low (c0) or high (c1)
vsrc_c sc 0 pwl(0 {on*vdd} {t1} {on*vdd} {t1+ramp} {(1-on)*vdd} {t2} {(1-on)*vdd} {t2+ramp} {on*vdd})
vsense_c0 sc pc0 0
xc0 0 pc0 qc0 vp 0 vp 0 ${cell}
clc0 qc0 0 ${load}e-12
vsense_c1 sc pc1 0
xc1 dhi pc1 qc1 vp 0 vp 0 ${cell}
clc1 qc1 0 ${load}e-12

* gmin as the spec's liberty.gmin: ngspice's default 1e-12 S across every junction sets the DC
* level of a floating stack node and moves the first edge's charge by up to 0.4 %
.option gmin=${gmin}
.tran 1p {tend}

* charge into each pin over each edge (sense current flows source -> pin)
.meas tran qd_up integ i(vsense_d) from={t1} to={t2}
.meas tran qd_down integ i(vsense_d) from={t2} to={tend}
.meas tran qc0_first integ i(vsense_c0) from={t1} to={t2}
.meas tran qc0_second integ i(vsense_c0) from={t2} to={tend}
.meas tran qc1_first integ i(vsense_c1) from={t1} to={t2}
.meas tran qc1_second integ i(vsense_c1) from={t2} to={tend}

* the latch's output at the end of each window (a latch that did not latch is no figure)
.meas tran vqd_up find v(qd) at={t2}
.meas tran vqd_down find v(qd) at={tend}
.meas tran vqc0_first find v(qc0) at={t2}
.meas tran vqc0_second find v(qc0) at={tend}
.meas tran vqc1_first find v(qc1) at={t2}
.meas tran vqc1_second find v(qc1) at={tend}

.end
