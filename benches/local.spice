* Clezta charge amplifier local loops
.include detector.spice
.include supply.spice
.include pins.spice
.include loads.spice
.include ../spice/shaper.spice
.include ../spice/window.spice
.param tianv=0 tiani=0 ix=0 iq=0 ip=0 ig=0 holdq=0 holdg=0

XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins
XB iref vbn vbnu vdda vssa bias
XD in tst 0 detector ileak=0
RTST tst 0 50
XA in out fb rst vbn vddp vdda vssa csa
XL out sh vref vthr vbnu vssd vddp vdda vssa vddd vssd loads
VRST rst 0 0

* DC path across Cf for the open switch: 1 GOhm, noiseless, pole at 4 kHz
RDC in fb 1g noisy=0

* Tian's probes at the FB/OUT break, both zero outside the main-loop runs
VI fb out dc 0 ac {tianv}
II 0 fb dc 0 ac {tiani}

* probe currents into the block's internal nodes by their flattened names
* X and Q carry the M3 loop, P and G4 the M6 loop
IX 0 xa.x dc 0 ac {ix}
IQ 0 xa.q dc 0 ac {iq}
IP 0 xa.p dc 0 ac {ip}
IG 0 xa.g4 dc 0 ac {ig}

* AC holds: 10 uF on Q stops the M3 loop, on G4 the M6 loop, leaving the operating point alone
* they only name which resonance is whose; every figure comes from the runs without them
CHQ xa.q vddp {max(holdq*10u, 1e-21)}
CHG xa.g4 vddp {max(holdg*10u, 1e-21)}

.control
set num_threads=1

* main loop, Tian's two runs
alterparam tianv=1
reset
ac dec 100 1meg 3g
wrdata local_tian_v.txt re(v(fb)) im(v(fb)) re(i(vi)) im(i(vi))
alterparam tianv=0
alterparam tiani=1
reset
ac dec 100 1meg 3g
wrdata local_tian_i.txt re(v(fb)) im(v(fb)) re(i(vi)) im(i(vi))
alterparam tiani=0

* driving-point impedances, whole block
alterparam ix=1
reset
ac dec 100 1meg 3g
wrdata local_x.txt re(v(xa.x)) im(v(xa.x))
alterparam ix=0
alterparam iq=1
reset
ac dec 100 1meg 3g
wrdata local_q.txt re(v(xa.q)) im(v(xa.q))
alterparam iq=0
alterparam ip=1
reset
ac dec 100 1meg 3g
wrdata local_p.txt re(v(xa.p)) im(v(xa.p))
alterparam ip=0
alterparam ig=1
reset
ac dec 100 1meg 3g
wrdata local_g.txt re(v(xa.g4)) im(v(xa.g4))
alterparam ig=0

* M6 loop alone, Q held
alterparam holdq=1
alterparam ip=1
reset
ac dec 100 1meg 3g
wrdata local_p_alone.txt re(v(xa.p)) im(v(xa.p))
alterparam ip=0
alterparam ig=1
reset
ac dec 100 1meg 3g
wrdata local_g_alone.txt re(v(xa.g4)) im(v(xa.g4))
alterparam ig=0
alterparam holdq=0

* M3 loop alone, G4 held
alterparam holdg=1
alterparam ix=1
reset
ac dec 100 1meg 3g
wrdata local_x_alone.txt re(v(xa.x)) im(v(xa.x))
alterparam ix=0
alterparam iq=1
reset
ac dec 100 1meg 3g
wrdata local_q_alone.txt re(v(xa.q)) im(v(xa.q))
.endc
.end
