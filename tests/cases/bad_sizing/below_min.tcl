# bad input: nfet below the lvt device minimum (0.38 um < 0.42 um)
set sizing {
    cell   trimsizer__inv_1
    params {wn1 0.38 wp1 1.0 nf1 1}
}
