* trimsizer__inv_1 -- inverter, Y = !A.  Written in this repository from the circuit.
* Widths are the cell's sizing parameters (in braces), filled in from
* sizing/trimsizer__inv_1.tcl by checks/lvs.tcl; the layout is painted from the same
* parameters, so LVS compares the painted cell with what was asked for.
.SUBCKT trimsizer__inv_1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W={wp1} L=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W={wn1} L=0.15
.ENDS
