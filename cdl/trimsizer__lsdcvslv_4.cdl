* trimsizer__lsdcvslv_4 -- DCVS up-converter made for VDDL down to 0.8 V, X = A, input swing VDDL, output VDDH.
* Written in this repository from the circuit: an inverter at VDDL makes inb; the half
* latch MN3/MP3 (node nq) and MN4/MP4 (node q) is cross-coupled through the
* pfet gates; an inverter at VDDH drives X from q.  Every pfet sits in the
* VDDH well (body VPB).  Widths, lengths and the flavours of MPI and the latch
* (kit model names) are the sizing parameters in
* braces, filled in from sizing/trimsizer__lsdcvslv_4.tcl by checks/lvs.tcl.
.SUBCKT trimsizer__lsdcvslv_4 A X VDDL VPWR VGND VPB VNB
XMPI inb A VDDL VPB {fpi} W={wpi} L={lpi}
XMNI inb A VGND VNB sky130_fd_pr__nfet_01v8_lvt W={wni} L=0.15
XMP3 nq q VPWR VPB {fp3} W={wp3} L={lp3}
XMN3 nq inb VGND VNB {fn3} W={wn3} L=0.15
XMP4 q nq VPWR VPB {fp4} W={wp4} L={lp4}
XMN4 q A VGND VNB {fn4} W={wn4} L=0.15
XMPO X q VPWR VPB sky130_fd_pr__pfet_01v8 W={wpo} L=0.15
XMNO X q VGND VNB sky130_fd_pr__nfet_01v8_lvt W={wno} L=0.15
.ENDS
