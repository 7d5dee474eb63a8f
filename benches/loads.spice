* Clezta charge amplifier loads
* what OUT drives in the channel: the shaper with the discriminator on its output, the window
* comparators, the wires, and the sequencer inputs behind the comparators
* decks without the sequencer tie HOLD to VSSD, which keeps the shaper's hold switch open
.subckt loads OUT SH VREF VTHR VBNU HOLD VDDP VDDA VSSA VDDD VSSD
XSHAPER OUT SH SH VREF VBNU HOLD VDDA VSSA shaper
XWINDOW OUT WHI WLO VREF VBNU VDDP VDDA VDDD VSSA VSSD window
XDISC SH VTHR DISC VBNU VDDA VDDD VSSA VSSD comp
CWOUT OUT VSSA 100f
CWSH SH VSSA 50f
CWHI WHI VSSD 10f
CWLO WLO VSSD 10f
CDISC DISC VSSD 10f
.ends loads
