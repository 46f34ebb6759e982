# BGMI pixel sizes, MA1 without its kind

set sizes {
    devices {
        MA1   {w 0.42 l 8.0  nf 1 series 1}
    }
    operating {
        vcom 0.80
        vrst 0.95
        window_us 50
    }
}
