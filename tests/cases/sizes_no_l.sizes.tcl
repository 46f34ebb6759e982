# BGMI pixel sizes, MA1 without its L

set sizes {
    devices {
        MA1   {kind nfet_01v8_lvt  w 0.42 nf 1 series 1}
    }
    operating {
        vcom 0.80
        vrst 0.95
        window_us 50
    }
}
