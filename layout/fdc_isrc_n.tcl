lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require mystic_lattice

ml::run [info script] fdc_isrc_n {
    # Trunk slots as in fdc_bias; rise sets the column right of the trunks
    # level with its neighbours below in fdc_frontend.  ps has no slot: MS
    # and SW share a shelf, where its straps join between their columns.
    set source [ml::switched_source -polarity n \
        -mirror [ml::fingers $sizes m1 10] \
        -shield [ml::fingers $sizes m3 10] \
        -cascode [ml::fingers $sizes m2 5] \
        -steer [ml::fingers $sizes ms 8.5] \
        -switch [ml::fingers $sizes sw 10] \
        -clamp [ml::fingers $sizes cl 2] \
        -inverter_p [ml::size $sizes ivp] -inverter_n [ml::size $sizes ivn] \
        -delay_p [ml::size $sizes dlp] -delay_n [ml::size $sizes dln] \
        -gate_up [ml::size $sizes gpu] -gate_down [ml::size $sizes gpd] \
        -steer_up [ml::size $sizes spu] -steer_down [ml::size $sizes spd] \
        -left 130 -right 45 -rise -3.69 \
        -slots {vbp vbn vcn vcs {} {} sn c q st gn a b vss vint vdd {} dn {} {}}]

    set ml::outline [dict get $source outline]
    set index 0
    foreach net [dict get $source ports] {
        ml::pin $net m3 [dict get $source trunks $net] [incr index]
    }
}
