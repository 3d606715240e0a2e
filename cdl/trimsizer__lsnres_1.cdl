* trimsizer__lsnres_1 -- nfet-resistor-limited DCVS up-converter, X = A, input swing VDDL, output VDDH.
* Written in this repository from the circuit: an inverter at VDDL makes inb; each half of
* the latch has a resistor between its pfet's drain (nqh, qh) and its nfet's
* drain (nq, q): an nfet gated by VPWR (MR3, MR4) with a weak pfet gated by
* VGND in parallel (MB3, MB4, L = 1.0); the cross-coupled pfet gates take
* the nfet side (nq, q); an inverter at VDDH drives X from qh.  Every pfet
* sits in the VDDH well (body VPB).  Widths, lengths and flavours are the
* sizing parameters in braces, filled in from sizing/trimsizer__lsnres_1.tcl
* by checks/lvs.tcl.
.SUBCKT trimsizer__lsnres_1 A X VDDL VPWR VGND VPB VNB
XMPI inb A VDDL VPB {fpi} W={wpi} L={lpi}
XMNI inb A VGND VNB sky130_fd_pr__nfet_01v8_lvt W={wni} L=0.15
XMP3 nqh q VPWR VPB {fp3} W={wp3} L={lp3}
XMR3 nqh VPWR nq VNB {fr3} W={wr3} L={lr3}
XMB3 nqh VGND nq VPB sky130_fd_pr__pfet_01v8 W={wb3} L=1.0
XMN3 nq inb VGND VNB {fn3} W={wn3} L=0.15
XMP4 qh nq VPWR VPB {fp4} W={wp4} L={lp4}
XMR4 qh VPWR q VNB {fr4} W={wr4} L={lr4}
XMB4 qh VGND q VPB sky130_fd_pr__pfet_01v8 W={wb4} L=1.0
XMN4 q A VGND VNB {fn4} W={wn4} L=0.15
XMPO X qh VPWR VPB sky130_fd_pr__pfet_01v8 W={wpo} L=0.15
XMNO X qh VGND VNB sky130_fd_pr__nfet_01v8_lvt W={wno} L=0.15
.ENDS
