// trimsizer two-domain block: structural Verilog written in this repository
// (not synthesised).
//
// u_isl: the VDDL (1.26 V) island, every row cell of ours once, under its
// 1.26 V name (<cell>_1v26: same layout, Liberty characterised at 1.26 V).
// Nine chains i[k] -> ... -> l[k] leave the island into the nineteen
// up-converters (VDDL -> VDDH), instantiated here: nothing inserts them;
// each chain feeds one of the nine 1.26 V converters (lsdcvs, lspass,
// lskeep) and one of the low-VDDL ones: l[0..2] the DCVS (lsdcvslv),
// l[3..5] the diode-limited (lsdiode), l[6..8] the nfet-resistor limited
// (lsnres); l[4] (buf_16) also the current-mirror converter (lsmirror).
// The VDDH side: sky130hs flops and logic, our clock buffers on the clock
// (every clkbuf/clkinv at 1.8 V), our inverters and buffers on the outputs
// (every inv/buf at 1.8 V).
// No power pins here: block/flow.tcl connects VDDL/VDDH/VGND by domain.

module trimsizer_island (i, l);
  input  [8:0] i;
  output [8:0] l;
  wire   [8:0] m;
  trimsizer__inv_1_1v26     c0a (.A(i[0]), .Y(m[0]));
  trimsizer__buf_1_1v26     c0b (.A(m[0]), .X(l[0]));
  trimsizer__inv_2_1v26     c1a (.A(i[1]), .Y(m[1]));
  trimsizer__buf_2_1v26     c1b (.A(m[1]), .X(l[1]));
  trimsizer__inv_4_1v26     c2a (.A(i[2]), .Y(m[2]));
  trimsizer__buf_4_1v26     c2b (.A(m[2]), .X(l[2]));
  trimsizer__inv_8_1v26     c3a (.A(i[3]), .Y(m[3]));
  trimsizer__buf_8_1v26     c3b (.A(m[3]), .X(l[3]));
  trimsizer__inv_16_1v26    c4a (.A(i[4]), .Y(m[4]));
  trimsizer__buf_16_1v26    c4b (.A(m[4]), .X(l[4]));
  trimsizer__clkbuf_2_1v26  c5a (.A(i[5]), .X(m[5]));
  trimsizer__clkinv_4_1v26  c5b (.A(m[5]), .Y(l[5]));
  trimsizer__clkbuf_4_1v26  c6a (.A(i[6]), .X(m[6]));
  trimsizer__clkinv_8_1v26  c6b (.A(m[6]), .Y(l[6]));
  trimsizer__clkbuf_8_1v26  c7a (.A(i[7]), .X(l[7]));
  trimsizer__clkbuf_16_1v26 c8a (.A(i[8]), .X(l[8]));
endmodule

module trimsizer_block (clk, i, o);
  input        clk;
  input  [8:0] i;
  output [9:0] o;
  wire   [8:0] l;
  wire   [18:0] h, d, q;
  wire   [5:0] ck;
  wire         n0;

  trimsizer_island u_isl (.i(i), .l(l));

  // the nineteen up-converters, VDDL -> VDDH
  trimsizer__lsdcvs_1 ls0 (.A(l[0]), .X(h[0]));
  trimsizer__lsdcvs_2 ls1 (.A(l[1]), .X(h[1]));
  trimsizer__lsdcvs_4 ls2 (.A(l[2]), .X(h[2]));
  trimsizer__lspass_1 ls3 (.A(l[3]), .X(h[3]));
  trimsizer__lspass_2 ls4 (.A(l[4]), .X(h[4]));
  trimsizer__lspass_4 ls5 (.A(l[5]), .X(h[5]));
  trimsizer__lskeep_1 ls6 (.A(l[6]), .X(h[6]));
  trimsizer__lskeep_2 ls7 (.A(l[7]), .X(h[7]));
  trimsizer__lskeep_4 ls8 (.A(l[8]), .X(h[8]));
  trimsizer__lsdcvslv_1 ls9  (.A(l[0]), .X(h[9]));
  trimsizer__lsdcvslv_2 ls10 (.A(l[1]), .X(h[10]));
  trimsizer__lsdcvslv_4 ls11 (.A(l[2]), .X(h[11]));
  trimsizer__lsdiode_1 ls12 (.A(l[3]), .X(h[12]));
  trimsizer__lsdiode_2 ls13 (.A(l[4]), .X(h[13]));
  trimsizer__lsdiode_4 ls14 (.A(l[5]), .X(h[14]));
  trimsizer__lsnres_1  ls15 (.A(l[6]), .X(h[15]));
  trimsizer__lsnres_2  ls16 (.A(l[7]), .X(h[16]));
  trimsizer__lsnres_4  ls17 (.A(l[8]), .X(h[17]));
  trimsizer__lsmirror_1 ls18 (.A(l[4]), .X(h[18]));

  // clock: our clock buffers and clock inverters at 1.8 V (two inversions)
  trimsizer__clkbuf_2  ck0 (.A(clk),   .X(ck[0]));
  trimsizer__clkbuf_4  ck1 (.A(ck[0]), .X(ck[1]));
  trimsizer__clkinv_4  ck2 (.A(ck[1]), .Y(ck[2]));
  trimsizer__clkinv_8  ck3 (.A(ck[2]), .Y(ck[3]));
  trimsizer__clkbuf_8  ck4 (.A(ck[3]), .X(ck[4]));
  trimsizer__clkbuf_16 ck5 (.A(ck[4]), .X(ck[5]));

  // VDDH logic: d[k] = h[k] ^ q[k-1 mod 19], registered
  sky130_fd_sc_hs__xor2_1 x0 (.A(h[0]), .B(q[18]), .X(d[0]));
  sky130_fd_sc_hs__xor2_1 x1 (.A(h[1]), .B(q[0]), .X(d[1]));
  sky130_fd_sc_hs__xor2_1 x2 (.A(h[2]), .B(q[1]), .X(d[2]));
  sky130_fd_sc_hs__xor2_1 x3 (.A(h[3]), .B(q[2]), .X(d[3]));
  sky130_fd_sc_hs__xor2_1 x4 (.A(h[4]), .B(q[3]), .X(d[4]));
  sky130_fd_sc_hs__xor2_1 x5 (.A(h[5]), .B(q[4]), .X(d[5]));
  sky130_fd_sc_hs__xor2_1 x6 (.A(h[6]), .B(q[5]), .X(d[6]));
  sky130_fd_sc_hs__xor2_1 x7 (.A(h[7]), .B(q[6]), .X(d[7]));
  sky130_fd_sc_hs__xor2_1 x8 (.A(h[8]), .B(q[7]), .X(d[8]));
  sky130_fd_sc_hs__xor2_1 x9 (.A(h[9]), .B(q[8]), .X(d[9]));
  sky130_fd_sc_hs__xor2_1 x10 (.A(h[10]), .B(q[9]), .X(d[10]));
  sky130_fd_sc_hs__xor2_1 x11 (.A(h[11]), .B(q[10]), .X(d[11]));
  sky130_fd_sc_hs__xor2_1 x12 (.A(h[12]), .B(q[11]), .X(d[12]));
  sky130_fd_sc_hs__xor2_1 x13 (.A(h[13]), .B(q[12]), .X(d[13]));
  sky130_fd_sc_hs__xor2_1 x14 (.A(h[14]), .B(q[13]), .X(d[14]));
  sky130_fd_sc_hs__xor2_1 x15 (.A(h[15]), .B(q[14]), .X(d[15]));
  sky130_fd_sc_hs__xor2_1 x16 (.A(h[16]), .B(q[15]), .X(d[16]));
  sky130_fd_sc_hs__xor2_1 x17 (.A(h[17]), .B(q[16]), .X(d[17]));
  sky130_fd_sc_hs__xor2_1 x18 (.A(h[18]), .B(q[17]), .X(d[18]));
  sky130_fd_sc_hs__dfxtp_1 r0 (.CLK(ck[5]), .D(d[0]), .Q(q[0]));
  sky130_fd_sc_hs__dfxtp_1 r1 (.CLK(ck[5]), .D(d[1]), .Q(q[1]));
  sky130_fd_sc_hs__dfxtp_1 r2 (.CLK(ck[5]), .D(d[2]), .Q(q[2]));
  sky130_fd_sc_hs__dfxtp_1 r3 (.CLK(ck[5]), .D(d[3]), .Q(q[3]));
  sky130_fd_sc_hs__dfxtp_1 r4 (.CLK(ck[5]), .D(d[4]), .Q(q[4]));
  sky130_fd_sc_hs__dfxtp_1 r5 (.CLK(ck[5]), .D(d[5]), .Q(q[5]));
  sky130_fd_sc_hs__dfxtp_1 r6 (.CLK(ck[5]), .D(d[6]), .Q(q[6]));
  sky130_fd_sc_hs__dfxtp_1 r7 (.CLK(ck[5]), .D(d[7]), .Q(q[7]));
  sky130_fd_sc_hs__dfxtp_1 r8 (.CLK(ck[5]), .D(d[8]), .Q(q[8]));
  sky130_fd_sc_hs__dfxtp_1 r9 (.CLK(ck[5]), .D(d[9]), .Q(q[9]));
  sky130_fd_sc_hs__dfxtp_1 r10 (.CLK(ck[5]), .D(d[10]), .Q(q[10]));
  sky130_fd_sc_hs__dfxtp_1 r11 (.CLK(ck[5]), .D(d[11]), .Q(q[11]));
  sky130_fd_sc_hs__dfxtp_1 r12 (.CLK(ck[5]), .D(d[12]), .Q(q[12]));
  sky130_fd_sc_hs__dfxtp_1 r13 (.CLK(ck[5]), .D(d[13]), .Q(q[13]));
  sky130_fd_sc_hs__dfxtp_1 r14 (.CLK(ck[5]), .D(d[14]), .Q(q[14]));
  sky130_fd_sc_hs__dfxtp_1 r15 (.CLK(ck[5]), .D(d[15]), .Q(q[15]));
  sky130_fd_sc_hs__dfxtp_1 r16 (.CLK(ck[5]), .D(d[16]), .Q(q[16]));
  sky130_fd_sc_hs__dfxtp_1 r17 (.CLK(ck[5]), .D(d[17]), .Q(q[17]));
  sky130_fd_sc_hs__dfxtp_1 r18 (.CLK(ck[5]), .D(d[18]), .Q(q[18]));

  // outputs: our inverters and buffers at 1.8 V
  trimsizer__inv_1  o0 (.A(q[0]), .Y(o[0]));
  trimsizer__inv_2  o1 (.A(q[1]), .Y(o[1]));
  trimsizer__inv_4  o2 (.A(q[2]), .Y(o[2]));
  trimsizer__inv_8  o3 (.A(q[3]), .Y(o[3]));
  trimsizer__inv_16 o4 (.A(q[4]), .Y(o[4]));
  trimsizer__buf_1  o5 (.A(q[5]), .X(o[5]));
  trimsizer__buf_2  o6 (.A(q[6]), .X(o[6]));
  trimsizer__buf_4  o7 (.A(q[7]), .X(o[7]));
  trimsizer__buf_8  o8 (.A(q[8]), .X(o[8]));
  sky130_fd_sc_hs__nand2_1 n0g (.A(q[0]), .B(q[8]), .Y(n0));
  trimsizer__buf_16 o9 (.A(n0), .X(o[9]));
endmodule
