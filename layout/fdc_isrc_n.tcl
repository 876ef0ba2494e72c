lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require mystic_lattice

ml::run [info script] fdc_isrc_n {
    # Trunk slots as in fdc_bias, and rise sets the column right of the
    # trunks level with its neighbours below in fdc_frontend.  ps and gx
    # take slots near the end, and the steering gate comes in on the last
    # one, vbs of fdc_bias, because vbp passes over this cell on slot 0 to
    # fdc_isrc_p.  gn reaches the top shelf, so it stays off slot 10, where
    # snp of fdc_isrc_p can come down beside it.  Mirror rows of four
    # fingers at 88 um keep mid short.  M2 takes an even count of fingers
    # up to 6 um, which keeps sn off its end columns.
    set source [ml::switched_source -polarity n \
        -mirror [ml::fingers $sizes m1 10] \
        -shield [ml::fingers $sizes m3 10] \
        -cascode [ml::fingers $sizes m2 6 1] \
        -steer [ml::fingers $sizes ms 8.5] \
        -switch [ml::fingers $sizes sw 10] \
        -clamp [ml::fingers $sizes cl 10] \
        -dummy [ml::fingers $sizes dm 10] \
        -inverter_p [ml::size $sizes ivp] -inverter_n [ml::size $sizes ivn] \
        -delay_p [ml::size $sizes dlp] -delay_n [ml::size $sizes dln] \
        -gate_up [ml::size $sizes gpu] -gate_down [ml::size $sizes gpd] \
        -left 88 -right 46 -rise -1.74 \
        -slots {{} vbn vcn vcs {} {} sn c q gn sd a b vss vint vdd {} dn ps gx vbp}]

    set ml::outline [dict get $source outline]
    set index 0
    foreach net [dict get $source ports] {
        ml::pin $net m3 [dict get $source trunks $net] [incr index]
    }
}
