* trimsizer__lsdiode_2 -- diode-limited DCVS up-converter, X = A, input swing VDDL, output VDDH.
* Written in this repository from the circuit: an inverter at VDDL makes inb; the half
* latch MN3/MP3 (node nq) and MN4/MP4 (node q) is cross-coupled through the
* pfet gates; each latch pfet's source (m3, m4) is fed from VPWR through a
* diode-connected pfet (MD3, MD4: gate tied to drain), which limits its
* pull-up; an inverter at VDDH drives X from q.  Every pfet sits in the VDDH
* well (body VPB).  Widths, lengths and the flavours of MPI, the diodes and
* the latch (kit model names) are the sizing parameters in braces, filled in
* from sizing/trimsizer__lsdiode_2.tcl by checks/lvs.tcl.
.SUBCKT trimsizer__lsdiode_2 A X VDDL VPWR VGND VPB VNB
XMPI inb A VDDL VPB {fpi} W={wpi} L={lpi}
XMNI inb A VGND VNB sky130_fd_pr__nfet_01v8_lvt W={wni} L=0.15
XMD3 m3 m3 VPWR VPB {fd3} W={wd3} L={ld3}
XMP3 nq q m3 VPB {fp3} W={wp3} L={lp3}
XMN3 nq inb VGND VNB {fn3} W={wn3} L=0.15
XMD4 m4 m4 VPWR VPB {fd4} W={wd4} L={ld4}
XMP4 q nq m4 VPB {fp4} W={wp4} L={lp4}
XMN4 q A VGND VNB {fn4} W={wn4} L=0.15
XMPO X q VPWR VPB sky130_fd_pr__pfet_01v8 W={wpo} L=0.15
XMNO X q VGND VNB sky130_fd_pr__nfet_01v8_lvt W={wno} L=0.15
.ENDS
