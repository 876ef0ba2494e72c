lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require mystic_lattice

ml::run [info script] test_switched_source_p {
    set source [ml::switched_source -polarity p \
        -mirror [ml::fingers $sizes tsspm1 10] \
        -cascode [ml::fingers $sizes tsspm2 10] \
        -steer [ml::fingers $sizes tsspms 10] \
        -switch [ml::fingers $sizes tsspsw 10] \
        -clamp [ml::fingers $sizes tsspcl 10] \
        -inverter_p [ml::size $sizes tsspivp] -inverter_n [ml::size $sizes tsspivn] \
        -delay_p [ml::size $sizes tsspdlp] -delay_n [ml::size $sizes tsspdln] \
        -gate_up [ml::size $sizes tsspgpu] -gate_down [ml::size $sizes tsspgpd] \
        -dummy [ml::fingers $sizes tsspdm 10]]

    set index 0
    foreach net [dict get $source ports] {
        ml::pin $net m3 [dict get $source trunks $net] [incr index]
    }
}
