* Clezta equivalent noise charge
.include detector.spice
.include supply.spice
.include pins.spice
.include loads.spice
.include ../spice/shaper.spice
.include ../spice/window.spice

XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins
XB iref vbn vbnu vdda vssa bias
XA in out out rst vbn vddp vdda vssa csa
XL out sh vref vthr vbnu vssd vddp vdda vssa vddd vssd loads
VRST rst 0 0

* leakage DC part at zero, its shot noise kept; noiseless DC path across Cf, pole at 4 kHz
XD in tst 0 detector ileak=0
RDC in out 1g noisy=0

* 1.11e3 electrons (a tenth of full scale) on the test capacitor at 1 us, 1 ns edge
VTST tsts 0 dc 0 ac 1 pwl(0 0 1u 0 1.001u -1.78m)
RTST tsts tst 50

.include integration.spice

.control
set num_threads=1
noise v(sh) vtst dec 40 1k 1g
setplot noise2
set noiseplot = $curplot
save v(sh)
tran 0.5n 2u 0 1n
meas tran base find v(sh) at=0.99u
meas tran top max v(sh) from=1u to=1.8u
let per_electron = (top - base) / 1111.1
let enc = {$noiseplot}.onoise_total / per_electron
echo "enc_e = $&enc"
let peak_uv = (top - base) * 1e6
echo "peak_tenth_fs_uv = $&peak_uv"

* supply rejection: VDDA to the shaper output, at its peak
alter @vtst[acmag] = 0
alter @v.xsup.va[acmag] = 1
ac dec 20 10k 100meg
let transfer = db(mag(v(sh)))
meas ac vdda_to_sh_db max transfer
.endc
.end
