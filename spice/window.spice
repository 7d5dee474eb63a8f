* Clezta window comparator
.subckt window IN WHI WLO VREF VBNU VDDP VDDA VDDD VSSA VSSD

* thresholds at the replica baseline plus and minus 60.6 mV
XREF VTHH VTHL VREF VBNU VDDP VDDA VSSA winref

* window comparators: about 1.5 mV of hysteresis, and a narrower pair to spare the charge amplifier's output
XHIGH IN VTHH WHI VBNU VDDA VDDD VSSA VSSD comp hyst=4.5 wpair=20
XLOW VTHL IN WLO VBNU VDDA VDDD VSSA VSSD comp hyst=4.5 wpair=20
.ends window
