# Sizing of trimsizer__lsnres_2: the hand seed (the loop's result replaces
# this file: make size CELL=trimsizer__lsnres_2).  Read by gen/build.tcl
# (key 'params').  Seed: the input inverter of lsdcvslv (lvt pfet, L 0.35,
# for VDDL down to 0.8 V), the latch nfets in three fingers (1.8 um) and 0.5 um latch pfets, minimum
# resistor nfets and bleeders, the output inverter twice lsnres_1's, as lsdcvs_2's.
set sizing {
    cell         trimsizer__lsnres_2
    params       {nfi 2 wni 0.84 wpi 2.2 lpi 0.35 fpi pfet_01v8_lvt nf3 3 nfp3 1 wn3 1.8 wp3 0.5 lp3 0.15 fp3 pfet_01v8 fn3 nfet_01v8_lvt nf4 3 nfp4 1 wn4 1.8 wp4 0.5 lp4 0.15 fp4 pfet_01v8 fn4 nfet_01v8_lvt nfr3 1 wr3 0.42 lr3 0.15 fr3 nfet_01v8_lvt wb3 0.42 nfr4 1 wr4 0.42 lr4 0.15 fr4 nfet_01v8_lvt wb4 0.42 wno 1.3 wpo 2 nfo 2}
    seed         {nfi 2 wni 0.84 wpi 2.2 lpi 0.35 fpi pfet_01v8_lvt nf3 3 nfp3 1 wn3 1.8 wp3 0.5 lp3 0.15 fp3 pfet_01v8 fn3 nfet_01v8_lvt nf4 3 nfp4 1 wn4 1.8 wp4 0.5 lp4 0.15 fp4 pfet_01v8 fn4 nfet_01v8_lvt nfr3 1 wr3 0.42 lr3 0.15 fr3 nfet_01v8_lvt wb3 0.42 nfr4 1 wr4 0.42 lr4 0.15 fr4 nfet_01v8_lvt wb4 0.42 wno 1.3 wpo 2 nfo 2}
}
