# BGMI pixel sizes, MN1 with series 27

set sizes {
    devices {
        MN1   {kind nfet_01v8_lvt  w 1.0  l 20.0 nf 1 series 27}
    }
    operating {
        vcom 0.80
        vrst 0.95
        window_us 50
    }
}
