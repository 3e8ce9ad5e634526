* A small netlist in the form Magic's RC extraction writes, made for the census test, for the device census (etchsizer.signoff.devices): the clock
* pin CK reaches two gates through resistors, one by a sub-node whose name does not start with CK
* (n7), and a third gate only through a capacitor (not on CK's net). Widths in um.
.subckt rc_gate D CK Q VPWR VGND VPB VNB
R0 CK CK.n0 12.5
R1 CK.n0 n7 40.2
X0 VGND.t0 CK.n0 x1 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 VPWR.t0 n7 x1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.64 l=0.15
X2 Q x1 VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.36 l=0.15
X3 Q cap_only VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
C0 CK cap_only 0.2f
X4 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
.ends rc_gate
