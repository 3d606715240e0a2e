# bad input: the pfet width of stage 2 is missing
set sizing {
    cell   trimsizer__buf_1
    params {wn1 0.42 wp1 0.63 nf1 1 wn2 0.64 nf2 1}
}
