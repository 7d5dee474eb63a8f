* Clezta drawn bias: mirrored current
.include supply.spice
.include pins.spice

XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins
XB iref vbn vbnu vdda vssa bias

* loads: a bias-unit copy on each output, as the charge amplifier's M7S and the shaper's tail take them
* Each drains into a PMOS diode like M7, so its drain sits near 1 V as theirs do.
XMN dn vbn sn vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRN sn vssa vssa sky130_fd_pr__res_high_po w=0.35 l=20
VMN pn dn 0
XPN pn pn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU du vbnu su vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRU su vssa vssa sky130_fd_pr__res_high_po w=0.35 l=20
VMU pu du 0
XPU pu pu vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op
let mirror_ua = i(vmn) * 1e6
let unfiltered_ua = i(vmu) * 1e6
let vbn_v = v(vbn)
let filter_drop_uv = (v(vbnu) - v(vbn)) * 1e6
echo "mirror_ua = $&mirror_ua"
echo "unfiltered_ua = $&unfiltered_ua"
echo "vbn_v = $&vbn_v"
echo "filter_drop_uv = $&filter_drop_uv"
.endc
.end
