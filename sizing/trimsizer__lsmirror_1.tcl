# Sizing of trimsizer__lsmirror_1: the seed, from a schematic study at
# VDDL 0.5 V (tt 25 C, ss -40 C, ss 100 C, fs -40 C, sf -40 C; 1 fF on each
# internal node, 10 fF load: worst edge 8.6 ns at tt, 51 ns at fs -40 C).
# Read by gen/build.tcl (key 'params'); the loop (make size
# CELL=trimsizer__lsmirror_1) writes its record here.  Not yet sized: a
# first run (2026-12-17, about 45 s a step with the 1 us guards) was
# stopped after 264 candidates, 90 painted, at level 0.05; its best point
# then, cost 0.955 of the seed's: wn1 1.7 and wpass 2.48, the rest as the
# seed (the drive guard, tr_rise at 15 fF, refused several cheaper points:
# X's edge follows m's slow rise through IB).
set sizing {
    cell         trimsizer__lsmirror_1
    params       {nfpass 4 wpass 2.6 lpass 0.5 fpass nfet_01v8_lvt nf3 1 w3 0.42 l3 0.35 f3 pfet_01v8_lvt nf2 1 w2 0.84 l2 0.35 f2 pfet_01v8_lvt nf1 4 wn1 2.6 ln1 0.5 fn1 nfet_01v8_lvt nfp1 1 wp1 0.42 lp1 0.35 fp1 pfet_01v8_lvt wnb 0.42 wpb 0.42 lpb 0.15 fpb pfet_01v8 nfo 1 wno 0.64 wpo 1.0}
    seed         {nfpass 4 wpass 2.6 lpass 0.5 fpass nfet_01v8_lvt nf3 1 w3 0.42 l3 0.35 f3 pfet_01v8_lvt nf2 1 w2 0.84 l2 0.35 f2 pfet_01v8_lvt nf1 4 wn1 2.6 ln1 0.5 fn1 nfet_01v8_lvt nfp1 1 wp1 0.42 lp1 0.35 fp1 pfet_01v8_lvt wnb 0.42 wpb 0.42 lpb 0.15 fpb pfet_01v8 nfo 1 wno 0.64 wpo 1.0}
}
