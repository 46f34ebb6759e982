# BGMI sizes
#
# The group devices holds the pixel and rowhalf the row half. Widths and
# lengths are in um, capacitor sides in um, voltages in V, the window in us
# and the row's reference current in nA. A device with series N is drawn and
# netlisted as N equal devices in series, each of the given W and L.

set sizes {
    devices {
        MI    {kind pfet_01v8_lvt  w 2.0  l 1.0  nf 1 series 1}
        MA1   {kind nfet_01v8_lvt  w 1.5  l 12.0 nf 1 series 1}
        MA2   {kind pfet_01v8_lvt  w 0.42 l 20.0 nf 1 series 2}
        MA3   {kind pfet_01v8_lvt  w 0.42 l 2.0  nf 1 series 1}
        MA4   {kind nfet_01v8_lvt  w 0.42 l 2.0  nf 1 series 1}
        MA5   {kind nfet_01v8_lvt  w 0.42 l 20.0 nf 1 series 2}
        MN1   {kind nfet_01v8_lvt  w 1.0  l 20.0 nf 1 series 4}
        MN2   {kind nfet_01v8_lvt  w 1.0  l 20.0 nf 1 series 4}
        MN3   {kind nfet_01v8_lvt  w 2.0  l 4.0  nf 1 series 1}
        MN4   {kind nfet_01v8_lvt  w 2.0  l 4.0  nf 1 series 1}
        MRS   {kind pfet_01v8_lvt  w 0.6  l 3.0  nf 1 series 1}
        MSF   {kind nfet_03v3_nvt  w 1.0  l 0.9  nf 1 series 1}
        MSEL  {kind pfet_01v8      w 1.0  l 0.15 nf 1 series 1}
        CINT  {kind cap_mim_m3_1   w 23.0 l 20.0}
        CC    {kind cap_mim_m3_2   w 19.0 l 19.0}
    }
    rowhalf {
        MR0    {kind nfet_01v8_lvt   w 1.0  l 4.0  nf 1 series 1}
        MR1    {kind nfet_01v8_lvt   w 1.0  l 4.0  nf 1 series 1}
        MRP    {kind pfet_01v8_lvt   w 2.0  l 4.0  nf 1 series 1}
        MFN    {kind pfet_01v8_lvt   w 0.42 l 16.0 nf 1 series 1}
        MDBN   {kind nfet_01v8_lvt   w 0.42 l 20.0 nf 1 series 2}
        MFP    {kind nfet_01v8_lvt   w 0.84 l 20.0 nf 2 series 2}
        MDBP   {kind pfet_01v8_lvt   w 0.42 l 20.0 nf 1 series 2}
        MFCN   {kind pfet_01v8_lvt   w 2.0  l 4.0  nf 1 series 1}
        MDCN   {kind nfet_01v8_lvt   w 0.42 l 8.0  nf 1 series 1}
        MFCP   {kind nfet_01v8_lvt   w 1.0  l 4.0  nf 1 series 1}
        MDCP   {kind pfet_01v8_lvt   w 0.42 l 4.0  nf 1 series 1}
        MFCA   {kind pfet_01v8_lvt   w 8.0  l 4.0  nf 1 series 1}
        MDCA   {kind nfet_01v8_lvt   w 0.42 l 20.0 nf 1 series 2}
        MFX    {kind pfet_01v8_lvt   w 0.42 l 20.0 nf 1 series 2}
        MREP   {kind nfet_01v8_lvt   w 3.0  l 12.0 nf 2 series 1}
        MSINK  {kind nfet_g5v0d10v5  w 0.42 l 16.0 nf 1 series 1}
        CFX    {kind cap_mim_m3_1    w 10.0 l 10.0}
    }
    operating {
        vcom 0.80
        vrst 0.95
        window_us 50
        ibias_na 10
    }
}
