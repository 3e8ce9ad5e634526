* Independent FO4 deck for a single-input inverting cell: plain deck text kept apart from the
* product's deck builders (etchsizer.sim.fo4 writes the bench's own).
*
* Same set-up as the bench (three FO4-loaded drivers, the cell, a load of 4 then 16 copies),
* but built differently: every group of N copies is N plain instances in parallel (the bench
* uses one m-scaled copy), thresholds are expressions of .param vdd, delays and slews are
* differences of WHEN crossings, and the pin capacitance comes from a second copy of the
* cell driven straight from an ideal ramp (the bench reads the current at the FO4 slope).
* The charge over a whole transition barely depends on the slope, so both must agree.
*
* Filled in by tests/independent_deck.py (string.Template): lib, section, temp, vdd, netlist,
* cell, half (ns), edge (ns), step (ns).
* Port order of ${cell}: A Y VPWR VGND VPB VNB (a cell whose netlist orders them otherwise is
* given a wrapper subcircuit in this order, written by tests/independent_deck.py).

.lib ${lib} ${section}
.temp ${temp}
.include ${netlist}
.param vdd=${vdd}
.param half=${half}n edge=${edge}n

* N copies in parallel
.subckt g3 a y vp vn
xc1 a y vp vn vp vn ${cell}
xc2 a y vp vn vp vn ${cell}
xc3 a y vp vn vp vn ${cell}
.ends g3
.subckt g4 a y vp vn
xc1 a y vp vn vp vn ${cell}
xc2 a y vp vn vp vn ${cell}
xc3 a y vp vn vp vn ${cell}
xc4 a y vp vn vp vn ${cell}
.ends g4
.subckt g12 a y vp vn
xq1 a y vp vn g4
xq2 a y vp vn g4
xq3 a y vp vn g4
.ends g12
.subckt g16 a y vp vn
xq1 a y vp vn g4
xq2 a y vp vn g4
xq3 a y vp vn g4
xq4 a y vp vn g4
.ends g16

* one FO4-loaded driver: the next stage hangs on y outside; three dummies with their own load
.subckt drv a y vp vn
xd a y vp vn vp vn ${cell}
xdum y dm vp vn g3
xdl dm dml vp vn g12
.ends drv

vdd vp 0 {vdd}
vin s0 0 pwl(0 0 {edge} 0 {2*edge} {vdd} {edge+half} {vdd} {2*edge+half} 0)

* FO4 chain: source -> 3 drivers -> cell -> 4 -> 16
xs1 s0 s1 vp 0 drv
xs2 s1 s2 vp 0 drv
xs3 s2 pin vp 0 drv
xcell pin out vp 0 vp 0 ${cell}
xl1 out l1 vp 0 g4
xl2 l1 l2 vp 0 g16

* capacitance: a second cell, same load, driven by an ideal ramp
vramp cpin 0 pwl(0 0 {edge} 0 {edge+0.1n} {vdd} {edge+half} {vdd} {edge+half+0.1n} 0)
xccell cpin cout vp 0 vp 0 ${cell}
xcl1 cout cl1 vp 0 g4
xcl2 cl1 cl2 vp 0 g16

* KLU: the same figures as the default solver, in half the time on the extracted inv_4 (90 copies)
.option klu
.tran ${step}n {2*half+edge}

* the cell's input falls first (three inversions of a rising source)
.meas tran in_f50 when v(pin)={0.5*vdd} fall=1
.meas tran in_r50 when v(pin)={0.5*vdd} rise=1
.meas tran out_r50 when v(out)={0.5*vdd} rise=1
.meas tran out_f50 when v(out)={0.5*vdd} fall=1
.meas tran delay_rise param='out_r50-in_f50'
.meas tran delay_fall param='out_f50-in_r50'

.meas tran out_r20 when v(out)={0.2*vdd} rise=1
.meas tran out_r80 when v(out)={0.8*vdd} rise=1
.meas tran out_f80 when v(out)={0.8*vdd} fall=1
.meas tran out_f20 when v(out)={0.2*vdd} fall=1
.meas tran slew_rise param='out_r80-out_r20'
.meas tran slew_fall param='out_f20-out_f80'

.meas tran in_r20 when v(pin)={0.2*vdd} rise=1
.meas tran in_r80 when v(pin)={0.8*vdd} rise=1
.meas tran in_f80 when v(pin)={0.8*vdd} fall=1
.meas tran in_f20 when v(pin)={0.2*vdd} fall=1
.meas tran in_slew_rise param='in_r80-in_r20'
.meas tran in_slew_fall param='in_f20-in_f80'

* charge into the pin: the source's own current is the negative of it
.meas tran q_up integ i(vramp) from={edge} to={edge+half}
.meas tran q_down integ i(vramp) from={edge+half} to={2*half+edge}
.meas tran cap_rise param='-q_up/vdd'
.meas tran cap_fall param='q_down/vdd'

.end
