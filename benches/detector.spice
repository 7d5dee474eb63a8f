* Clezta detector model
.subckt detector IN TEST VSS ileak=100p ishot=100p cdet=3.9p

* strip and test capacitor, 4 pF in all
* a step dv on TEST injects 0.1 pF x dv; a ramp over 80 ns is the CZT electron collection time
CDET IN VSS {cdet}
CTEST TEST IN 0.1p

* leakage, positive into IN; .noise and .ac benches set ileak = 0 and keep ishot
ILEAK VSS IN {ileak}

* shot noise 2 q ishot as the thermal noise of R = 2 kT / (q ishot) at 27 C, with no DC path
* transients are noiseless; at 0 and 70 C this term is 10 % off, on 13 e- of the ENC
RSHOT IN NSHOT {2*1.380649e-23*300.15/(1.602177e-19*ishot)}
CSHOT NSHOT VSS 1
.ends detector
