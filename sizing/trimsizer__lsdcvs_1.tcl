# Sizing of trimsizer__lsdcvs_1: first-principles seed, before the loop.
# Half-latch nfets strong (fight the cross-coupled pfets), pfets minimum.
set sizing {
    cell   trimsizer__lsdcvs_1
    params {wni 0.42 wpi 0.63 wn3 1.0 nf3 2 wp3 0.42 nfp3 1 lp3 0.15 wn4 1.0 nf4 2 wp4 0.42 nfp4 1 lp4 0.15 wno 0.64 wpo 1.0 nfo 1}
    seed   {wni 0.42 wpi 0.63 wn3 1.0 nf3 2 wp3 0.42 nfp3 1 lp3 0.15 wn4 1.0 nf4 2 wp4 0.42 nfp4 1 lp4 0.15 wno 0.64 wpo 1.0 nfo 1}
}
