# Sizing of trimsizer__lsdiode_4: the hand seed (gen/lsdiode.tcl), before the
# sizing loop (make size CELL=trimsizer__lsdiode_4 rewrites this file with
# its result and record).  The seed: lsdcvslv's input inverter (lvt VDDL
# pfet, L 0.35) and latch nfets (full split-stage fingers), lvt diodes and
# latch pfets at L 0.35 (a standard-Vt pair, its source a diode drop below
# its VDDH body, did not rise at ss and sf -40 C on the schematic at 0.8 V);
# MD4 and MP4, which charge q on the slow edge (X falling), wider than MD3
# and MP3 (on the schematic at 0.8 V: the fall at ss -40 C 1.95 ns instead
# of 2.29 for drive 1); drive 2 and 4: a wider latch, wider diodes and the
# output inverter of lsdcvs_2 / lsdcvs_4.
set sizing {
    cell         trimsizer__lsdiode_4
    params       {nfi 2 wni 0.84 wpi 2.2 lpi 0.35 fpi pfet_01v8_lvt nfd3 1 wd3 1.1 ld3 0.35 fd3 pfet_01v8_lvt nf3 6 nfp3 1 wn3 3.9 wp3 0.56 lp3 0.35 fp3 pfet_01v8_lvt fn3 nfet_01v8_lvt nfd4 2 wd4 2.2 ld4 0.35 fd4 pfet_01v8_lvt nf4 6 nfp4 2 wn4 3.9 wp4 1.12 lp4 0.35 fp4 pfet_01v8_lvt fn4 nfet_01v8_lvt nfo 4 wno 2.56 wpo 4}
    seed         {nfi 2 wni 0.84 wpi 2.2 lpi 0.35 fpi pfet_01v8_lvt nfd3 1 wd3 1.1 ld3 0.35 fd3 pfet_01v8_lvt nf3 6 nfp3 1 wn3 3.9 wp3 0.56 lp3 0.35 fp3 pfet_01v8_lvt fn3 nfet_01v8_lvt nfd4 2 wd4 2.2 ld4 0.35 fd4 pfet_01v8_lvt nf4 6 nfp4 2 wn4 3.9 wp4 1.12 lp4 0.35 fp4 pfet_01v8_lvt fn4 nfet_01v8_lvt nfo 4 wno 2.56 wpo 4}
}
