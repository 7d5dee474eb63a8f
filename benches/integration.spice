* Clezta integration setting for every transient that holds the charge amplifier
* trapezoid damped with xmu = 0.4: plain trapezoid rings at half the step rate on the X sinks'
* filtered gate, and the shaper reads that ringing as a slow baseline error (doc/failures.md)
.option xmu=0.4
