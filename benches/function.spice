* Clezta function
.include detector.spice
.include supply.spice
.include ../spice/shaper.spice
.include ../spice/window.spice
.include ../build/seq.spice
.include ../spice/channel.spice

* supplies and pins
XSUP vdda vssa vddd vssd supply
VIREFS irefs 0 {vdd}
IREF irefs iref 10u
VREFS vrefs 0 1.0
RREF vrefs vref 50
CREF vref 0 100n
VTHRS vthrs 0 1.005
RTHR vthrs vthr 1k
VPOL pols 0 {vddd}
RPOL pols pol 100

* 100 MHz clock and RST_N through 100 Ohm, 0.2 ns edges
VCLK clks 0 pulse(0 {vddd} 0 0.2n 0.2n 4.8n 10n)
RCLK clks clk 100
VRSTN rstns 0 pwl(0 0 100n 0 101n {vddd})
RRSTN rstns rst_n 100

* detector with leakage opposite to the counting sign: the reset steps have the counting sign
* electrons step TEST down by 17.8 mV per full scale (1.78 fC on 0.1 pF), ramped over 80 ns
XDET in tst 0 detector ileak=100p
RTST tsts tst 50
VTST tsts 0 pwl(
+ 0 0
+ 2.4u 0      2.48u -17.8m
+ 3.4u -17.8m 3.48u -21.36m
+ 4.4u -21.36m 4.48u -3.56m
+ 5.4u -3.56m 5.48u -21.36m
+ 6.4u -21.36m 6.48u -39.16m
+ 8.5u -39.16m 8.58u -56.96m
+ 10u -56.96m 10.08u -74.76m)

XCHAN in iref vref vthr clk rst_n pol hit busy vdda vssa vddd vssd channel
CHIT hit 0 1p
CBUSY busy 0 1p

.control
set num_threads=1
save v(xchan.sh) v(hit) v(xchan.rst) v(xchan.out) v(vref) i(v.xsup.va) i(v.xsup.vd)
tran 0.2n 11u 0 1n
wrdata function.txt v(xchan.sh) v(hit) v(xchan.rst) v(xchan.out) v(vref)
let idd = (-i(v.xsup.va) - i(v.xsup.vd)) * 1000 + 0.010
meas tran idd_ma avg idd from=1.2u to=2.3u
meas tran base find v(xchan.sh) at=2.39u
meas tran top max v(xchan.sh) from=2.4u to=3.2u
let peak = (top - base) * 1000
echo "peak_mv = $&peak"
.endc
.end
