# BGMI pixel sizes, MA1 with a key the check does not know

set sizes {
    devices {
        MA1   {kind nfet_01v8_lvt  w 0.42 l 8.0  nf 1 series 1 m 2}
    }
    operating {
        vcom 0.80
        vrst 0.95
        window_us 50
    }
}
