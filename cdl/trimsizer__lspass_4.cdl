* trimsizer__lspass_4 -- standard pass-gate up-converter, X = A, input swing VDDL.
* Written in this repository from the circuit: MN3 passes A to the internal node xi (gate
* at VDDL); MP1/MN1 invert xi to y at VDDH; the weak feedback pfet MP3 pulls
* xi to VDDH while y is low; MP2/MN2 drive X from y.  Widths and lengths are
* the sizing parameters in braces, filled in from sizing/trimsizer__lspass_4.tcl by
* checks/lvs.tcl.
.SUBCKT trimsizer__lspass_4 A X VDDL VPWR VGND VPB VNB
XMN3 A VDDL xi VNB sky130_fd_pr__nfet_01v8_lvt W={wpass} L=0.15
XMP3 xi y VPWR VPB sky130_fd_pr__pfet_01v8 W={wk} L={lk}
XMP1 y xi VPWR VPB sky130_fd_pr__pfet_01v8 W={wp1} L={lp1}
XMN1 y xi VGND VNB sky130_fd_pr__nfet_01v8_lvt W={wn1} L=0.15
XMP2 X y VPWR VPB sky130_fd_pr__pfet_01v8 W={wp2} L=0.15
XMN2 X y VGND VNB sky130_fd_pr__nfet_01v8_lvt W={wn2} L=0.15
.ENDS
