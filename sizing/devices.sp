* devices: gate voltage, gm/Id and drain slope of each device kind and length at ss, -40 C and 85 C, for sizing/devices.tcl
* Run from a folder whose .spiceinit sets ngbehavior=hsa and ng_nomodcheck.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss

Vdd vdd 0 1.8
Vlift lift 0 0.4
Vdrop drop 0 1.4

* diodes at the working current (s), at a thousandth of it (w) and with the source 0.4 V off the body (b)
Xn20s n20s n20s 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=20
Xn20w n20w n20w 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=20
Xn20b n20b n20b lift 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=20
In20s vdd n20s 5u
In20w vdd n20w 5n
In20b vdd n20b 5u
Xn10s n10s n10s 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.9 l=10
Xn10w n10w n10w 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.9 l=10
Xn10b n10b n10b lift 0 sky130_fd_pr__nfet_01v8_lvt w=0.9 l=10
In10s vdd n10s 2.5u
In10w vdd n10w 2.5n
In10b vdd n10b 2.5u
Xn4s n4s n4s 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=4
Xn4w n4w n4w 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=4
Xn4b n4b n4b lift 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=4
In4s vdd n4s 15u
In4w vdd n4w 15n
In4b vdd n4b 15u
Xn2s n2s n2s 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
Xn2w n2w n2w 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
Xn2b n2b n2b lift 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
In2s vdd n2s 500n
In2w vdd n2w 500p
In2b vdd n2b 500n
Xn1s n1s n1s 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
Xn1w n1w n1w 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
Xn1b n1b n1b lift 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
In1s vdd n1s 30u
In1w vdd n1w 30n
In1b vdd n1b 30u
Xn05s n05s n05s 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
Xn05w n05w n05w 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
Xn05b n05b n05b lift 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
In05s vdd n05s 20u
In05w vdd n05w 20n
In05b vdd n05b 20u
Xn015s n015s n015s 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Xn015w n015w n015w 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Xn015b n015b n015b lift 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
In015s vdd n015s 100u
In015w vdd n015w 100n
In015b vdd n015b 100u
Xp20s p20s p20s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=85 l=20
Xp20w p20w p20w vdd vdd sky130_fd_pr__pfet_01v8_lvt w=85 l=20
Xp20b p20b p20b drop vdd sky130_fd_pr__pfet_01v8_lvt w=85 l=20
Ip20s p20s 0 5u
Ip20w p20w 0 5n
Ip20b p20b 0 5u
Xp8s p8s p8s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8
Xp8w p8w p8w vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8
Xp8b p8b p8b drop vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8
Ip8s p8s 0 2.5u
Ip8w p8w 0 2.5n
Ip8b p8b 0 2.5u
Xp4s p4s p4s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=85 l=4
Xp4w p4w p4w vdd vdd sky130_fd_pr__pfet_01v8_lvt w=85 l=4
Xp4b p4b p4b drop vdd sky130_fd_pr__pfet_01v8_lvt w=85 l=4
Ip4s p4s 0 25u
Ip4w p4w 0 25n
Ip4b p4b 0 25u
Xp1s p1s p1s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
Xp1w p1w p1w vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
Xp1b p1b p1b drop vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
Ip1s p1s 0 500n
Ip1w p1w 0 500p
Ip1b p1b 0 500n
Xp05s p05s p05s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5
Xp05w p05w p05w vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5
Xp05b p05b p05b drop vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5
Ip05s p05s 0 10u
Ip05w p05w 0 10n
Ip05b p05b 0 10u
Xp035s p035s p035s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xp035w p035w p035w vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xp035b p035b p035b drop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Ip035s p035s 0 25u
Ip035w p035w 0 25n
Ip035b p035b 0 25u
Xv08s v08s v08s 0 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.8
Xv08w v08w v08w 0 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.8
Xv08b v08b v08b lift 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.8
Iv08s vdd v08s 20u
Iv08w vdd v08w 20n
Iv08b vdd v08b 20u
Xv06s v06s v06s 0 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.6
Xv06w v06w v06w 0 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.6
Xv06b v06b v06b lift 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.6
Iv06s vdd v06s 20u
Iv06w vdd v06w 20n
Iv06b vdd v06b 20u
Xv05s v05s v05s 0 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5
Xv05w v05w v05w 0 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5
Xv05b v05b v05b lift 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5
Iv05s vdd v05s 20u
Iv05w vdd v05w 20n
Iv05b vdd v05b 20u

* pairs with the drain held 0.2 V (l) and 0.6 V (h) from the source, gates swept together
Vsweep gn 0 0
Egp gp 0 vdd gn 1
Xe05l e05l gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Xe05h e05h gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Ve05l e05l 0 0.2
Ve05h e05h 0 0.6
Xe2l e2l gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
Xe2h e2h gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
Ve2l e2l 0 0.2
Ve2h e2h 0 0.6
Xe4l e4l gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=4
Xe4h e4h gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=4
Ve4l e4l 0 0.2
Ve4h e4h 0 0.6
Xf05l f05l gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
Xf05h f05h gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
Vf05l vdd f05l 0.2
Vf05h vdd f05h 0.6
Xf1l f1l gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
Xf1h f1h gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
Vf1l vdd f1l 0.2
Vf1h vdd f1h 0.6

* offset resistor at the bias branch current
Xr20 r20 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20
Ir20 vdd r20 2.5u

.control
set num_threads=1
foreach celsius -40 85
option temp=$celsius
op
echo "corner $celsius"
echo "kind l w id vgs gm_id weak_gm_id vgs_lifted"
let vgs = v(n20s)
let lifted = v(n20b) - 0.4
let gm_id = @m.xn20s.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xn20s.msky130_fd_pr__nfet_01v8_lvt[id])
let weak_gm_id = @m.xn20w.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xn20w.msky130_fd_pr__nfet_01v8_lvt[id])
echo "nfet_01v8_lvt 20 20 5e-06 $&vgs $&gm_id $&weak_gm_id $&lifted"
let vgs = v(n10s)
let lifted = v(n10b) - 0.4
let gm_id = @m.xn10s.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xn10s.msky130_fd_pr__nfet_01v8_lvt[id])
let weak_gm_id = @m.xn10w.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xn10w.msky130_fd_pr__nfet_01v8_lvt[id])
echo "nfet_01v8_lvt 10 0.9 2.5e-06 $&vgs $&gm_id $&weak_gm_id $&lifted"
let vgs = v(n4s)
let lifted = v(n4b) - 0.4
let gm_id = @m.xn4s.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xn4s.msky130_fd_pr__nfet_01v8_lvt[id])
let weak_gm_id = @m.xn4w.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xn4w.msky130_fd_pr__nfet_01v8_lvt[id])
echo "nfet_01v8_lvt 4 12 1.5e-05 $&vgs $&gm_id $&weak_gm_id $&lifted"
let vgs = v(n2s)
let lifted = v(n2b) - 0.4
let gm_id = @m.xn2s.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xn2s.msky130_fd_pr__nfet_01v8_lvt[id])
let weak_gm_id = @m.xn2w.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xn2w.msky130_fd_pr__nfet_01v8_lvt[id])
echo "nfet_01v8_lvt 2 1 5e-07 $&vgs $&gm_id $&weak_gm_id $&lifted"
let vgs = v(n1s)
let lifted = v(n1b) - 0.4
let gm_id = @m.xn1s.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xn1s.msky130_fd_pr__nfet_01v8_lvt[id])
let weak_gm_id = @m.xn1w.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xn1w.msky130_fd_pr__nfet_01v8_lvt[id])
echo "nfet_01v8_lvt 1 1 3e-05 $&vgs $&gm_id $&weak_gm_id $&lifted"
let vgs = v(n05s)
let lifted = v(n05b) - 0.4
let gm_id = @m.xn05s.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xn05s.msky130_fd_pr__nfet_01v8_lvt[id])
let weak_gm_id = @m.xn05w.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xn05w.msky130_fd_pr__nfet_01v8_lvt[id])
echo "nfet_01v8_lvt 0.5 20 2e-05 $&vgs $&gm_id $&weak_gm_id $&lifted"
let vgs = v(n015s)
let lifted = v(n015b) - 0.4
let gm_id = @m.xn015s.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xn015s.msky130_fd_pr__nfet_01v8_lvt[id])
let weak_gm_id = @m.xn015w.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xn015w.msky130_fd_pr__nfet_01v8_lvt[id])
echo "nfet_01v8_lvt 0.15 1 0.0001 $&vgs $&gm_id $&weak_gm_id $&lifted"
let vgs = 1.8 - v(p20s)
let lifted = 1.4 - v(p20b)
let gm_id = @m.xp20s.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xp20s.msky130_fd_pr__pfet_01v8_lvt[id])
let weak_gm_id = @m.xp20w.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xp20w.msky130_fd_pr__pfet_01v8_lvt[id])
echo "pfet_01v8_lvt 20 85 5e-06 $&vgs $&gm_id $&weak_gm_id $&lifted"
let vgs = 1.8 - v(p8s)
let lifted = 1.4 - v(p8b)
let gm_id = @m.xp8s.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xp8s.msky130_fd_pr__pfet_01v8_lvt[id])
let weak_gm_id = @m.xp8w.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xp8w.msky130_fd_pr__pfet_01v8_lvt[id])
echo "pfet_01v8_lvt 8 8 2.5e-06 $&vgs $&gm_id $&weak_gm_id $&lifted"
let vgs = 1.8 - v(p4s)
let lifted = 1.4 - v(p4b)
let gm_id = @m.xp4s.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xp4s.msky130_fd_pr__pfet_01v8_lvt[id])
let weak_gm_id = @m.xp4w.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xp4w.msky130_fd_pr__pfet_01v8_lvt[id])
echo "pfet_01v8_lvt 4 85 2.5e-05 $&vgs $&gm_id $&weak_gm_id $&lifted"
let vgs = 1.8 - v(p1s)
let lifted = 1.4 - v(p1b)
let gm_id = @m.xp1s.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xp1s.msky130_fd_pr__pfet_01v8_lvt[id])
let weak_gm_id = @m.xp1w.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xp1w.msky130_fd_pr__pfet_01v8_lvt[id])
echo "pfet_01v8_lvt 1 8 5e-07 $&vgs $&gm_id $&weak_gm_id $&lifted"
let vgs = 1.8 - v(p05s)
let lifted = 1.4 - v(p05b)
let gm_id = @m.xp05s.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xp05s.msky130_fd_pr__pfet_01v8_lvt[id])
let weak_gm_id = @m.xp05w.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xp05w.msky130_fd_pr__pfet_01v8_lvt[id])
echo "pfet_01v8_lvt 0.5 40 1e-05 $&vgs $&gm_id $&weak_gm_id $&lifted"
let vgs = 1.8 - v(p035s)
let lifted = 1.4 - v(p035b)
let gm_id = @m.xp035s.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xp035s.msky130_fd_pr__pfet_01v8_lvt[id])
let weak_gm_id = @m.xp035w.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xp035w.msky130_fd_pr__pfet_01v8_lvt[id])
echo "pfet_01v8_lvt 0.35 4 2.5e-05 $&vgs $&gm_id $&weak_gm_id $&lifted"
let vgs = v(v08s)
let lifted = v(v08b) - 0.4
let gm_id = @m.xv08s.msky130_fd_pr__nfet_03v3_nvt[gm] / abs(@m.xv08s.msky130_fd_pr__nfet_03v3_nvt[id])
let weak_gm_id = @m.xv08w.msky130_fd_pr__nfet_03v3_nvt[gm] / abs(@m.xv08w.msky130_fd_pr__nfet_03v3_nvt[id])
echo "nfet_03v3_nvt 0.8 4 2e-05 $&vgs $&gm_id $&weak_gm_id $&lifted"
let vgs = v(v06s)
let lifted = v(v06b) - 0.4
let gm_id = @m.xv06s.msky130_fd_pr__nfet_03v3_nvt[gm] / abs(@m.xv06s.msky130_fd_pr__nfet_03v3_nvt[id])
let weak_gm_id = @m.xv06w.msky130_fd_pr__nfet_03v3_nvt[gm] / abs(@m.xv06w.msky130_fd_pr__nfet_03v3_nvt[id])
echo "nfet_03v3_nvt 0.6 4 2e-05 $&vgs $&gm_id $&weak_gm_id $&lifted"
let vgs = v(v05s)
let lifted = v(v05b) - 0.4
let gm_id = @m.xv05s.msky130_fd_pr__nfet_03v3_nvt[gm] / abs(@m.xv05s.msky130_fd_pr__nfet_03v3_nvt[id])
let weak_gm_id = @m.xv05w.msky130_fd_pr__nfet_03v3_nvt[gm] / abs(@m.xv05w.msky130_fd_pr__nfet_03v3_nvt[id])
echo "nfet_03v3_nvt 0.5 4 2e-05 $&vgs $&gm_id $&weak_gm_id $&lifted"
let sheet = v(r20) / 2.5e-6 / (20 / 0.35)
echo "res_xhigh_po_0p35 sheet $&sheet"
dc Vsweep 0 1.2 0.5m
echo "drain kind l w id vds_low vgs_low vds_high vgs_high"
meas dc low find v(gn) when i(ve05l)=-2e-05
meas dc high find v(gn) when i(ve05h)=-2e-05
echo "drain nfet_01v8_lvt 0.5 10 2e-05 0.2 $&low 0.6 $&high"
meas dc low find v(gn) when i(ve2l)=-5e-07
meas dc high find v(gn) when i(ve2h)=-5e-07
echo "drain nfet_01v8_lvt 2 1 5e-07 0.2 $&low 0.6 $&high"
meas dc low find v(gn) when i(ve4l)=-2e-05
meas dc high find v(gn) when i(ve4h)=-2e-05
echo "drain nfet_01v8_lvt 4 80 2e-05 0.2 $&low 0.6 $&high"
meas dc low find v(gn) when i(vf05l)=-3e-06
meas dc high find v(gn) when i(vf05h)=-3e-06
echo "drain pfet_01v8_lvt 0.5 20 3e-06 0.2 $&low 0.6 $&high"
meas dc low find v(gn) when i(vf1l)=-5e-07
meas dc high find v(gn) when i(vf1h)=-5e-07
echo "drain pfet_01v8_lvt 1 8 5e-07 0.2 $&low 0.6 $&high"
end
.endc
.end
