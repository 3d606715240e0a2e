# A DCVS converter with every flavour of the template side by side: a
# standard-Vt latch nfet (MN3), an lvt and an hvt latch pfet (MP3, MP4).
# Written for tests/extremes.test.tcl (the Vt implant check and its damage).
set sizing {
    cell   trimsizer__lsdcvs_2
    params {wni 0.42 wpi 0.42 wn3 0.84 nf3 2 wp3 0.42 nfp3 1 lp3 0.35 wn4 0.84 nf4 2 wp4 0.42 nfp4 1 lp4 0.15
            wno 0.64 wpo 1 nfo 1 fn3 nfet_01v8 fp3 pfet_01v8_lvt fp4 pfet_01v8_hvt}
}
