* Clezta shaper hold switch
.include supply.spice
.include pins.spice
.include ../spice/shaper.spice

XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins
XB iref vbn vbnu vdda vssa bias

* charge amplifier output stand-in: 1.3 V behind the follower's 300 Ohm
* While HOLD is high, OUT falls by 4 full-scale steps over 200 ns, as a reset returns it, and comes
* back by one step after HOLD opens, as a photon would.
VIN ins 0 pwl(0 1.3 1u 1.3 1.2u 1.122 3u 1.122 3.08u 1.1665)
RIN ins in 300
CWIN in vssa 100f

* HOLD from the sequencer's output cell: high from the start, open at 1.5 us
VHOLD holds 0 pwl(0 {vddd} 1.5u {vddd} 1.5005u 0)
RHOLD holds hold 100
CWHOLD hold vssd 20f

XS in sh sh vref vbnu hold vdda vssa shaper
XDISC sh vthr disc vbnu vdda vddd vssa vssd comp
CWSH sh vssa 50f
CDISC disc vssd 10f

.control
set num_threads=1

* switch resistances at the operating point, HOLD high; the larger is the figure
op
let ron_cr_ohm = 1 / @m.xs.xmh.msky130_fd_pr__nfet_01v8_lvt[gds]
let ron_mid_ohm = 1 / @m.xs.xmm.msky130_fd_pr__nfet_01v8_lvt[gds]
let ron_ohm = max(ron_cr_ohm, ron_mid_ohm)
echo "ron_cr_ohm = $&ron_cr_ohm"
echo "ron_mid_ohm = $&ron_mid_ohm"
let drive_v = v(xs.hg) - v(vref)
echo "ron_ohm = $&ron_ohm"
echo "drive_v = $&drive_v"

* what passes while held, the release, and a photon after it
save v(sh) v(xs.a) v(vref)
tran 0.5n 4u 0 1n
meas tran base avg v(sh) from=0.8u to=0.99u
meas tran held_top max v(sh) from=1u to=1.5u
meas tran held_bottom min v(sh) from=1u to=1.5u
meas tran released_top max v(sh) from=1.51u to=2.5u
meas tran released_bottom min v(sh) from=1.51u to=2.5u
meas tran before avg v(sh) from=2.8u to=2.99u
meas tran top max v(sh) from=3u to=4u
let held_fs = max(abs(held_top - base), abs(held_bottom - base)) / (top - before)
let release_mv = (before - base) * 1e3
let release_peak_uv = max(abs(released_top - base), abs(released_bottom - base)) * 1e6
let peak_mv = (top - before) * 1e3
echo "held_fs = $&held_fs"
echo "release_mv = $&release_mv"
echo "release_peak_uv = $&release_peak_uv"
echo "peak_mv = $&peak_mv"
.endc
.end
