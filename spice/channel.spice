* Clezta channel
.subckt channel IN IREF VREF VTHR CLK RST_N POL HIT BUSY VDDP VDDA VSSA VDDD VSSD

* analog chain
XBIAS IREF VBN VBNU VDDA VSSA bias
XCSA IN OUT OUT RST VBN VDDP VDDA VSSA csa
XSHAPER OUT SH SH VREF VBNU HOLD VDDA VSSA shaper
XWINDOW OUT WHI WLO VREF VBNU VDDP VDDA VDDD VSSA VSSD window
XDISC SH VTHR DISC VBNU VDDA VDDD VSSA VSSD comp

* reset sequencer, standard cells on VDDD
XSEQ CLK RST_N WHI WLO DISC POL RST HOLD HIT BUSY VDDD VSSD seq

* estimated wire loads between the blocks
CWIN IN VSSA 50f
CWOUT OUT VSSA 100f
CWSH SH VSSA 50f
CWRST RST VSSD 20f
CWHOLD HOLD VSSD 20f
CWWHI WHI VSSD 10f
CWWLO WLO VSSD 10f
CWDISC DISC VSSD 10f
.ends channel
