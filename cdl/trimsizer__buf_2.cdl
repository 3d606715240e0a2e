* trimsizer__buf_2 -- buffer, X = A: two inverters, the first drives node N1.
* Written in this repository from the circuit.  Widths are the cell's sizing parameters in braces,
* filled in from sizing/trimsizer__buf_2.tcl by checks/lvs.tcl.
.SUBCKT trimsizer__buf_2 A X VPWR VGND VPB VNB
XMP1 N1 A VPWR VPB sky130_fd_pr__pfet_01v8 W={wp1} L=0.15
XMN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W={wn1} L=0.15
XMP2 X N1 VPWR VPB sky130_fd_pr__pfet_01v8 W={wp2} L=0.15
XMN2 X N1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W={wn2} L=0.15
.ENDS
