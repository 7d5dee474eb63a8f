* Clezta bench pins
* reference current, shaper reference behind 50 Ohm with its off-chip bypass, threshold behind 1 kOhm
.subckt pins IREF VREF VTHR vthr=1.005
VIREFS IREFS 0 {vdd}
IREF IREFS IREF 10u
VREFS VREFS 0 1.0
RREF VREFS VREF 50
CREF VREF 0 100n
VTHRS VTHRS 0 {vthr}
RTHR VTHRS VTHR 1k
.ends pins
