# BGMI sizing targets
#
# Read by tclsh tool/drs.tcl size, which writes design/bgmi.sizes.tcl from
# them. A device's rule says how it is sized:
#   fixed    W and L as given, a choice of the layout or of a bench
#   offset   gate area from its share of the offset sigma at IN (sigma_mv),
#            by the kit's threshold spread measured with the pelgrom run;
#            with w, a stack of series devices of L = lmax; with l, the W
#            rounded up to wstep
#   replica  nf fingers of the W and L of another device
# Voltages are in V, currents in nA, lengths in um and the window in us.

set targets {
    spec {
        swing_v 0.4
        rin_kohm 10
        bias_err_mv 20
        iflat_pct 0.1
        peaking_db 1.25
        dr_db 60
        fpn22_pct 2
    }
    operating {
        vcom 0.80
        vrst 0.95
        window_us 50
        ibias_na 10
        vdet 1.1
        vdd 1.2
        rdet_gohm 1
        cdet_pf 0.5
    }
    bias {
        ima1_na 0.60
        ifold_na 1.13
        icas_na 0.53
        imin_na 1
        imax_na 10
        mfx_weight 0.5
    }
    pelgrom {
        corner tt
        seed 4001
        count 100
    }
    devices {
        MI    {kind pfet_01v8_lvt w 2 l 1}
        MA1   {kind nfet_01v8_lvt rule offset sigma_mv 1.5 l 12 wstep 0.5}
        MA2   {kind pfet_01v8_lvt rule offset sigma_mv 3.2 w 0.42 lmax 20}
        MA3   {kind pfet_01v8_lvt w 0.42 l 2}
        MA4   {kind nfet_01v8_lvt w 0.42 l 2}
        MA5   {kind nfet_01v8_lvt rule offset sigma_mv 1.6 w 0.42 lmax 20}
        MN1   {kind nfet_01v8_lvt w 1 l 20 series 4}
        MN2   {kind nfet_01v8_lvt w 1 l 20 series 4}
        MN3   {kind nfet_01v8_lvt w 2 l 4}
        MN4   {kind nfet_01v8_lvt w 2 l 4}
        MRS   {kind pfet_01v8_lvt w 0.6 l 3}
        MSF   {kind nfet_03v3_nvt w 1 l 0.9}
        MSEL  {kind nfet_03v3_nvt w 8 l 0.9 nf 2}
        MSPU  {kind pfet_01v8 w 0.42 l 0.15}
        CINT  {kind cap_mim_m3_1 w 23 l 20}
        CC    {kind cap_mim_m3_2 w 19 l 19}
    }
    rowhalf {
        MR0   {kind nfet_01v8_lvt w 1 l 4}
        MR1   {kind nfet_01v8_lvt w 1 l 4}
        MRP   {kind pfet_01v8_lvt w 2 l 4}
        MFN   {kind pfet_01v8_lvt w 0.42 l 16}
        MDBN  {kind nfet_01v8_lvt w 0.42 l 20 series 2}
        MFP   {kind nfet_01v8_lvt rule offset sigma_mv 1.1 w 0.84 lmax 20 nf 2}
        MDBP  {kind pfet_01v8_lvt rule offset sigma_mv 3.2 w 0.42 lmax 20}
        MFCN  {kind pfet_01v8_lvt w 2 l 4}
        MDCN  {kind nfet_01v8_lvt w 0.42 l 8}
        MFCP  {kind nfet_01v8_lvt w 1 l 4}
        MDCP  {kind pfet_01v8_lvt w 0.42 l 4}
        MFCA  {kind pfet_01v8_lvt w 8 l 4}
        MDCA  {kind nfet_01v8_lvt w 0.42 l 20 series 2}
        MFX   {kind pfet_01v8_lvt rule offset sigma_mv 3.2 w 0.42 lmax 20}
        MREP  {kind nfet_01v8_lvt rule replica of MA1 nf 2}
        MSINK {kind nfet_g5v0d10v5 w 0.42 l 16}
        CFX   {kind cap_mim_m3_1 w 10 l 10}
        MSIP  {kind pfet_01v8 w 1 l 0.15}
        MSIN  {kind nfet_01v8 w 0.42 l 0.15}
    }
}
