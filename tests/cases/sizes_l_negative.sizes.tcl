# BGMI pixel sizes, L of MA1 at -1
#
# Widths and lengths are in um, capacitor sides in um, voltages in V, the
# window in us. A device with series N is drawn and netlisted as N equal
# devices in series, each of the given W and L.

set sizes {
    devices {
        MI    {kind pfet_01v8_lvt  w 2.0  l 1.0  nf 1 series 1}
        MA1   {kind nfet_01v8_lvt  w 0.42 l -1   nf 1 series 1}
        MA2   {kind pfet_01v8_lvt  w 0.42 l 8.0  nf 1 series 1}
        MA3   {kind pfet_01v8_lvt  w 0.42 l 2.0  nf 1 series 1}
        MA4   {kind nfet_01v8_lvt  w 0.42 l 2.0  nf 1 series 1}
        MA5   {kind nfet_01v8_lvt  w 0.42 l 8.0  nf 1 series 1}
        MN1   {kind nfet_01v8_lvt  w 1.0  l 20.0 nf 1 series 4}
        MN2   {kind nfet_01v8_lvt  w 1.0  l 20.0 nf 1 series 4}
        MN3   {kind nfet_01v8_lvt  w 1.0  l 2.0  nf 1 series 1}
        MN4   {kind nfet_01v8_lvt  w 1.0  l 2.0  nf 1 series 1}
        MRS   {kind pfet_01v8_lvt  w 0.42 l 0.5  nf 1 series 1}
        MSF   {kind nfet_03v3_nvt  w 1.0  l 0.9  nf 1 series 1}
        MSEL  {kind pfet_01v8      w 1.0  l 0.15 nf 1 series 1}
        CINT  {kind cap_mim_m3_1   w 22.0 l 22.0}
        CC    {kind cap_mim_m3_2   w 17.0 l 17.0}
    }
    operating {
        vcom 0.80
        vrst 0.95
        window_us 50
    }
}
