lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require mystic_lattice

ml::run [info script] fdc_isrc_p {
    # Trunk slots as in fdc_bias; rise sets the column right of the trunks
    # level with its neighbours below in fdc_frontend.
    set source [ml::switched_source -polarity p \
        -mirror [ml::fingers $sizes m1p 8.5] \
        -cascode [ml::fingers $sizes m2p 5] \
        -steer [ml::fingers $sizes msp 10] \
        -switch [ml::fingers $sizes swp 5] \
        -clamp [ml::fingers $sizes clp 10] \
        -left 130 -right 45 -split 18 -rise 8.8 \
        -slots {vbp vbn {} {} vcp vclp {} {} {} {} snp ns {} vss vint vdd up {}}]

    set ml::outline [dict get $source outline]
    set index 0
    foreach net [dict get $source ports] {
        ml::pin $net m3 [dict get $source trunks $net] [incr index]
    }
}
