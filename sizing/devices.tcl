# Device behaviour per corner for the hand equations in sizing.tcl.
# Every row below is printed by sizing/devices.sp, run with ngspice 45 on the kit's ss section (typical
# resistors and capacitors) at -40 C and at 85 C, and pasted here unchanged.
#
# A kind's rows are diode-connected devices: length and width in um, drain current in A, gate voltage
# at that current, gm/Id there, gm/Id at a thousandth of the current, and gate voltage at the same
# current with the source 0.4 V off the body. A drain row holds one device at its working current with
# the drain 0.2 V and then 0.6 V from the source: length, width, current, and each drain voltage with
# the gate voltage it needs. PMOS voltages are source to gate.
set corners {
    ss_1v08_cold {
        vdd 1.08
        temp -40
        nfet_01v8_lvt {
            {20 20 5e-06 0.654271 11.2648 35.6835 0.724685}
            {10 0.9 2.5e-06 0.948873 4.47061 30.5681 1.01602}
            {4 12 1.5e-05 0.664026 11.2754 35.7382 0.734107}
            {2 1 5e-07 0.600936 18.705 37.9395 0.667372}
            {1 1 3e-05 1.0105 4.16274 29.9246 1.06828}
            {0.5 20 2e-05 0.598875 22.9312 35.685 0.661629}
            {0.15 1 0.0001 1.03205 4.68876 29.5422 1.07602}
        }
        pfet_01v8_lvt {
            {20 85 5e-06 0.865636 10.3118 25.6182 0.944781}
            {8 8 2.5e-06 0.952085 7.75596 23.8006 1.02391}
            {4 85 2.5e-05 0.855019 10.2243 25.6614 0.933826}
            {1 8 5e-07 0.656032 19.3886 32.1625 0.747431}
            {0.5 40 1e-05 0.64231 17.6535 32.4421 0.721518}
            {0.35 4 2.5e-05 0.769756 7.74864 26.2833 0.825722}
        }
        nfet_03v3_nvt {
            {0.8 4 2e-05 0.250966 11.1395 32.3735 0.314423}
            {0.6 4 2e-05 0.223292 12.2671 32.609 0.284229}
            {0.5 4 2e-05 0.0905649 14.3733 21.5838 0.114413}
        }
        drain {
            nfet_01v8_lvt {
                {0.5 10 2e-05 0.2 0.638889 0.6 0.631901}
                {2 1 5e-07 0.2 0.606106 0.6 0.600946}
                {4 80 2e-05 0.2 0.559234 0.6 0.557024}
            }
            pfet_01v8_lvt {
                {0.5 20 3e-06 0.2 0.640911 0.6 0.616467}
                {1 8 5e-07 0.2 0.666483 0.6 0.65713}
            }
        }
    }
    ss_1v08_hot {
        vdd 1.08
        temp 85
        nfet_01v8_lvt {
            {20 20 5e-06 0.620303 8.17489 25.3148 0.695747}
            {10 0.9 2.5e-06 1.01923 3.15436 22.2276 1.09191}
            {4 12 1.5e-05 0.630366 8.14879 25.3292 0.705422}
            {2 1 5e-07 0.525018 14.6912 25.6686 0.59444}
            {1 1 3e-05 1.07448 2.98255 21.6484 1.13709}
            {0.5 20 2e-05 0.526283 17.6311 23.5111 0.589367}
            {0.15 1 0.0001 1.03703 3.76902 19.6139 1.07902}
        }
        pfet_01v8_lvt {
            {20 85 5e-06 0.688796 7.64555 20.3924 0.772019}
            {8 8 2.5e-06 0.804637 5.76755 19.6536 0.880051}
            {4 85 2.5e-05 0.67632 7.69776 20.4324 0.760562}
            {1 8 5e-07 0.421129 15.5488 22.3159 0.514533}
            {0.5 40 1e-05 0.411142 14.0803 22.0365 0.493389}
            {0.35 4 2.5e-05 0.615089 5.74929 18.9387 0.672671}
        }
        nfet_03v3_nvt {
            {0.8 4 2e-05 0.193227 7.14595 14.4504 0.255862}
            {0.6 4 2e-05 0.161407 7.96706 14.4541 0.221095}
            {0.5 4 2e-05 0.0588904 5.83078 7.45119 0.071181}
        }
        drain {
            nfet_01v8_lvt {
                {0.5 10 2e-05 0.2 0.575815 0.6 0.567848}
                {2 1 5e-07 0.2 0.529541 0.6 0.524201}
                {4 80 2e-05 0.2 0.488805 0.6 0.486421}
            }
            pfet_01v8_lvt {
                {0.5 20 3e-06 0.2 0.390927 0.6 0.366688}
                {1 8 5e-07 0.2 0.427138 0.6 0.417643}
            }
        }
    }
}

# Kit values. The oxide capacitance follows from toxe 4.148 nm and epsrox 3.9 of the thin-oxide
# models, the overlap from their cgdo (nlowvt_model, plowvt_model); the threshold-mismatch
# coefficients are the kit's, in mV um. The sheet resistance of res_xhigh_po_0p35 is the
# one that a 20 um resistor gives at 2.5 uA in devices.sp, ends included. It moves by less than
# 0.01 % between the two temperatures.
set kit {
    cox_ff_um2 8.32
    cgd_ff_um {nfet_01v8_lvt 0.239 pfet_01v8_lvt 0.020}
    avt_mv_um {nfet_01v8_lvt 5.456 pfet_01v8_lvt 10.89}
    res_xhigh_ohm_sq 2578
}
