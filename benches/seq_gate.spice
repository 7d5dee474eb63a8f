* Clezta sequencer gate check
.include ../build/seq.spice

.csparam half={vddd/2}

* sequencer on the digital supply, fed through the bench wiring
XSEQ clk rst_n whi wlo disc pol rst hit busy VDDD VSSD seq
VSUP supply 0 {vddd}
RSUP supply supply_wire 0.5
LSUP supply_wire VDDD 1n
RGND VSSD ground_wire 0.5
LGND ground_wire 0 1n

* 100 MHz clock with 0.2 ns edges behind 100 Ohm, rising edges at 5.1 ns + k 10 ns
VCLK clock_source 0 PULSE(0 {vddd} 5n 0.2n 0.2n 4.8n 10n)
RCLK clock_source clk 100

* rst_n released in mid-cycle at 52.5 ns
VRSTN rstn_source 0 PWL(0 0 52n 0 53n {vddd})
RRSTN rstn_source rst_n 1k

* window requests: whi at 2.5 us while idle; wlo at 5.5 us while idle and at 7.0 us in blanking
VWHI whi_source 0 PWL(0 0 2503n 0 2504n {vddd} 3200n {vddd} 3201n 0)
RWHI whi_source whi 1k
VWLO wlo_source 0 PWL(0 0 5503n 0 5504n {vddd} 6200n {vddd} 6201n 0 7003n 0 7004n {vddd} 7200n {vddd} 7201n 0)
RWLO wlo_source wlo 1k

* discriminator, rising sense: one crossing while idle, one inside blanking
VDISC disc_source 0 PWL(0 0 2253n 0 2254n {vddd} 2403n {vddd} 2404n 0 4003n 0 4004n {vddd} 4203n {vddd} 4204n 0)
RDISC disc_source disc 1k
VPOL pol_source 0 {vddd}
RPOL pol_source pol 1k

* output loads: the reset driver's input and the counter's
CRST rst 0 10f
CHIT hit 0 10f
CBUSY busy 0 10f

.control
set num_threads=1
save v(rst) v(hit) v(busy) v(rst_n) v(wlo) v(disc) i(vsup)
tran 0.05n 8u
let threshold = half

* reset after the release of rst_n
meas tran release_time WHEN v(rst_n)=$&threshold RISE=1
meas tran rst_fall_1 WHEN v(rst)=$&threshold FALL=1
meas tran busy_fall_1 WHEN v(busy)=$&threshold FALL=1

* reset from a request while idle
meas tran busy_rise_1 WHEN v(busy)=$&threshold RISE=1
meas tran rst_rise_1 WHEN v(rst)=$&threshold RISE=1
meas tran rst_fall_2 WHEN v(rst)=$&threshold FALL=2
meas tran busy_fall_2 WHEN v(busy)=$&threshold FALL=2

* request in blanking
meas tran wlo_rise_2 WHEN v(wlo)=$&threshold RISE=2
meas tran rst_rise_3 WHEN v(rst)=$&threshold RISE=3

* photon count and idle supply current
meas tran disc_rise_1 WHEN v(disc)=$&threshold RISE=1
meas tran hit_rise_1 WHEN v(hit)=$&threshold RISE=1
meas tran hit_area INTEG v(hit) FROM=0 TO=8u
meas tran idle_current AVG i(vsup) FROM=5.1u TO=5.45u

if length(rst_fall_1) > 0 and length(release_time) > 0
  let rst_release_ns = (rst_fall_1 - release_time) * 1e9
  echo "rst_release_ns = $&rst_release_ns"
end
if length(busy_fall_1) > 0 and length(rst_fall_1) > 0
  let blank_release_ns = (busy_fall_1 - rst_fall_1) * 1e9
  echo "blank_release_ns = $&blank_release_ns"
end
if length(rst_rise_1) > 0 and length(busy_rise_1) > 0
  let defer_ns = (rst_rise_1 - busy_rise_1) * 1e9
  echo "defer_ns = $&defer_ns"
end
if length(rst_fall_2) > 0 and length(rst_rise_1) > 0
  let rst_ns = (rst_fall_2 - rst_rise_1) * 1e9
  echo "rst_ns = $&rst_ns"
end
if length(busy_fall_2) > 0 and length(rst_fall_2) > 0
  let blank_ns = (busy_fall_2 - rst_fall_2) * 1e9
  echo "blank_ns = $&blank_ns"
end
if length(rst_rise_3) > 0 and length(wlo_rise_2) > 0
  let immediate_ns = (rst_rise_3 - wlo_rise_2) * 1e9
  echo "immediate_ns = $&immediate_ns"
end
if length(hit_rise_1) > 0 and length(disc_rise_1) > 0
  let hit_ns = (hit_rise_1 - disc_rise_1) * 1e9
  echo "hit_ns = $&hit_ns"
end
if length(hit_area) > 0
  let hits = hit_area / (half * 2 * 10n)
  echo "hits = $&hits"
end
if length(idle_current) > 0
  let idle_ua = -idle_current * 1e6
  echo "idle_ua = $&idle_ua"
end
.endc

.end
