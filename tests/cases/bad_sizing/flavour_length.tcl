# bad input: an lvt latch pfet at a gate length below its model's bins (0.35 um)
set sizing {
    cell   trimsizer__lsdcvs_1
    params {wni 0.42 wpi 1.105 wn3 1.2 nf3 2 wp3 0.42 nfp3 1 lp3 0.15 wn4 1.3 nf4 2 wp4 0.93 nfp4 2 lp4 0.15 wno 0.73 wpo 1 nfo 1 fp4 pfet_01v8_lvt}
}
