lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require mystic_lattice

ml::run [info script] test_switched_source_n {
    set source [ml::switched_source -polarity n \
        -mirror [ml::fingers $sizes tssnm1 10] \
        -shield [ml::fingers $sizes tssnm3 10] \
        -cascode [ml::fingers $sizes tssnm2 10] \
        -steer [ml::fingers $sizes tssnms 10] \
        -switch [ml::fingers $sizes tssnsw 10] \
        -clamp [ml::fingers $sizes tssncl 10] \
        -inverter_p [ml::size $sizes tssnivp] -inverter_n [ml::size $sizes tssnivn] \
        -delay_p [ml::size $sizes tssndlp] -delay_n [ml::size $sizes tssndln] \
        -gate_up [ml::size $sizes tssngpu] -gate_down [ml::size $sizes tssngpd] \
        -dummy [ml::fingers $sizes tssndm 10]]

    set index 0
    foreach net [dict get $source ports] {
        ml::pin $net m3 [dict get $source trunks $net] [incr index]
    }
}
