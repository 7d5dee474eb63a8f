* Clezta discriminator comparator
.include supply.spice
.include pins.spice

XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins
XB iref vbn vbnu vdda vssa bias
XC inp vthr out vbnu vdda vddd vssa vssd comp

* output load: 10 fF of wire and the input of a sky130_fd_sc_hd__inv_1 (its two devices)
CW out vssd 10f
XGN gate_out out vssd vssd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XGP gate_out out vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input through 1 kOhm: settle 5 mV below the threshold, ramp up and down by 10 mV at 1 mV/us,
* then a 10 mV step with 1 ns edges to 5 mV above the threshold and back
VINS ins 0 pwl(0 1.000 5u 1.000 15u 1.010 25u 1.000 30u 1.000 30.001u 1.010 31u 1.010 31.001u 1.000)
RIN ins inp 1k

.csparam half={vddd/2}

.control
set num_threads=1
save v(inp) v(vthr) v(out)
tran 2n 32u 0 10n

* trip points on the ramps
meas tran t_up when v(out)=half rise=1 from=5u to=15u
meas tran t_down when v(out)=half fall=1 from=15u to=25u
meas tran v_up find v(inp) at=t_up
meas tran v_down find v(inp) at=t_down
meas tran v_thr find v(vthr) at=t_up
let offset_mv = 1000 * ((v_up + v_down) / 2 - v_thr)
let hysteresis_mv = 1000 * (v_up - v_down)

* delay for 5 mV overdrive, the slower of the two edges
meas tran delay_rise trig v(inp) val=1.005 rise=1 from=29.9u targ v(out) val=half rise=1 from=29.9u
meas tran delay_fall trig v(inp) val=1.005 fall=1 from=30.9u targ v(out) val=half fall=1 from=30.9u
let delay_ns = 1e9 * max(delay_rise, delay_fall)

print offset_mv hysteresis_mv delay_ns
.endc
.end
