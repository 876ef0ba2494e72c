# Device sizes of the layout test cells; names are unique to the test cells.
set test_sizes {
    tgra {kind nfet_01v8_lvt w 1.0 l 0.5}
    tgrb {kind pfet_01v8_lvt w 2.0 l 0.35}
    tcpam1 {kind nfet_01v8_lvt w 10.0 l 2.0}
    tcpam2 {kind nfet_01v8_lvt w 5.0 l 0.5}
    tcpbm1 {kind pfet_01v8_lvt w 17.0 l 4.0}
    tcpbm2 {kind pfet_01v8_lvt w 8.0 l 0.35}
    tssnm1 {kind nfet_01v8_lvt w 20.0 l 4.0}
    tssnm3 {kind nfet_01v8_lvt w 8.0 l 1.0}
    tssnm2 {kind nfet_01v8_lvt w 4.0 l 0.5}
    tssnms {kind pfet_01v8_lvt w 8.0 l 1.0}
    tssnsw {kind nfet_01v8_lvt w 2.0 l 0.15}
    tssndm {kind nfet_01v8_lvt w 1.0 l 0.15}
    tssncl {kind nfet_01v8_lvt w 2.0 l 0.5}
    tssnivp {kind pfet_01v8_lvt w 1.0 l 0.35}
    tssnivn {kind nfet_01v8_lvt w 0.42 l 0.15}
    tssndlp {kind pfet_01v8_lvt w 1.0 l 1.0}
    tssndln {kind nfet_01v8_lvt w 0.42 l 1.0}
    tssngpu {kind pfet_01v8_lvt w 2.0 l 0.35}
    tssngpd {kind nfet_01v8_lvt w 1.0 l 0.15}
    tsspm1 {kind pfet_01v8_lvt w 17.0 l 4.0}
    tsspm2 {kind pfet_01v8_lvt w 8.0 l 0.5}
    tsspms {kind nfet_01v8_lvt w 6.0 l 1.0}
    tsspsw {kind pfet_01v8_lvt w 1.5 l 0.35}
    tsspdm {kind pfet_01v8_lvt w 1.0 l 0.35}
    tsspcl {kind pfet_01v8_lvt w 1.5 l 0.5}
    tsspivp {kind pfet_01v8_lvt w 1.0 l 0.35}
    tsspivn {kind nfet_01v8_lvt w 0.42 l 0.15}
    tsspdlp {kind pfet_01v8_lvt w 1.0 l 1.0}
    tsspdln {kind nfet_01v8_lvt w 0.42 l 1.0}
    tsspgpu {kind pfet_01v8_lvt w 1.0 l 0.35}
    tsspgpd {kind nfet_01v8_lvt w 0.84 l 0.15}
}
