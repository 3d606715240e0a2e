* trimsizer__lsmirror_1 -- current-mirror up-converter made for VDDL down to 0.5 V, X = A, input swing VDDL, output VDDH.
* Written in this repository from the circuit (gen/lsmirror.tcl): MN1, gated by A, sinks
* the input current of a pfet Wilson mirror (MP1 feedback into node ra, MP2
* the diode at node rb, MP3 the output device from rb to m); MNP, gated by
* VDDL, pulls m down into A while A is low; an inverter at VDDH (IB) and
* the output inverter (IO) drive X from m.  Every pfet sits in the VDDH
* well (body VPB).  Widths, lengths and flavours (kit model names) are the
* sizing parameters in braces, filled in from sizing/trimsizer__lsmirror_1.tcl
* by checks/lvs.tcl.
.SUBCKT trimsizer__lsmirror_1 A X VDDL VPWR VGND VPB VNB
XMNP m VDDL A VNB {fpass} W={wpass} L={lpass}
XMN1 ra A VGND VNB {fn1} W={wn1} L={ln1}
XMP1 ra rb VPWR VPB {fp1} W={wp1} L={lp1}
XMP2 rb rb VPWR VPB {f2} W={w2} L={l2}
XMP3 m ra rb VPB {f3} W={w3} L={l3}
XMPB mb m VPWR VPB {fpb} W={wpb} L={lpb}
XMNB mb m VGND VNB sky130_fd_pr__nfet_01v8_lvt W={wnb} L=0.15
XMPO X mb VPWR VPB sky130_fd_pr__pfet_01v8 W={wpo} L=0.15
XMNO X mb VGND VNB sky130_fd_pr__nfet_01v8_lvt W={wno} L=0.15
.ENDS
