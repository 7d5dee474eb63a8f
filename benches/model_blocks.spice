* Clezta model block runs
.include detector.spice
.include supply.spice
.include pins.spice
.include loads.spice
.include ../spice/shaper.spice
.include ../spice/window.spice

* strip capacitance without the test capacitor; the model bench sets it for each run, and
* nominal = 0 leaves out the runs that it needs at 4 pF only
.param cstrip=3.9p
.csparam nominal=1

XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins
XB iref vbn vbnu vdda vssa bias
XA in out out rst vbn vddp vdda vssa csa
XL out sh vref vthr vbnu vssd vddp vdda vssa vddd vssd loads
VRST rst 0 0

* leakage DC part at zero, its shot noise kept; noiseless DC path across Cf, pole at 4 kHz
XD in tst 0 detector ileak=0 cdet={cstrip}
RDC in out 1g noisy=0
VTST tsts 0 dc 0 ac 1
RTST tsts tst 50

.control
set num_threads=1

* charge and shaper transfers from the test capacitor's source
ac dec 20 1k 200meg
let out_re = real(v(out))
let out_im = imag(v(out))
let sh_re = real(v(sh))
let sh_im = imag(v(sh))
wrdata model_ac.txt out_re out_im sh_re sh_im

* output noise spectrum and each device's share
noise v(sh) vtst dec 20 1k 1g 1
setplot noise1
wrdata model_noise.txt onoise_spectrum
if nominal > 0
  setplot noise2
  echo "begin noise totals"
  print all
  echo "end noise totals"

* VDDP to the shaper output, for the supply noise that the ENC assumes
  alter @vtst[acmag] = 0
  alter @v.xsup.vp[acmag] = 1
  ac dec 20 1k 200meg
  let vddp_re = real(v(sh))
  let vddp_im = imag(v(sh))
  wrdata model_vddp.txt vddp_re vddp_im
  alter @v.xsup.vp[acmag] = 0
  alter @vtst[acmag] = 1
end
.endc
.end
