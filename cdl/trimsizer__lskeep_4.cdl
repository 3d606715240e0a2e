* trimsizer__lskeep_4 -- keeper pass-gate up-converter, X = A, input swing VDDL.
* Written in this repository from the circuit: as the standard pass-gate converter, with
* its feedback pfet split in two: MP3 (gate y) from the intermediate node m
* to xi, in series with MP4 (gate VGND, always on, the long device that makes
* the keeper weak) from VDDH to m.  Widths and lengths are the sizing
* parameters in braces, filled in from sizing/trimsizer__lskeep_4.tcl by checks/lvs.tcl.
.SUBCKT trimsizer__lskeep_4 A X VDDL VPWR VGND VPB VNB
XMN3 A VDDL xi VNB sky130_fd_pr__nfet_01v8_lvt W={wpass} L=0.15
XMP3 xi y m VPB sky130_fd_pr__pfet_01v8 W={w3} L=0.15
XMP4 m VGND VPWR VPB sky130_fd_pr__pfet_01v8 W={wk4} L={lk4}
XMP1 y xi VPWR VPB sky130_fd_pr__pfet_01v8 W={wp1} L={lp1}
XMN1 y xi VGND VNB sky130_fd_pr__nfet_01v8_lvt W={wn1} L=0.15
XMP2 X y VPWR VPB sky130_fd_pr__pfet_01v8 W={wp2} L=0.15
XMN2 X y VGND VNB sky130_fd_pr__nfet_01v8_lvt W={wn2} L=0.15
.ENDS
