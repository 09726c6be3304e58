babreg trim comparator offset

.include cells/babreg.spice

* supply
vin vin 0 {vdd}

* target behind a 1 kohm pad
vtrim trim 0 {vtarget}
rtrim trim inn 1k

* output ramp from -15 mV to +15 mV in 300 strobes, 0.1 mV per strobe
vramp ramp 0 pwl(0 {vtarget - 15m} 300u {vtarget + 15m})
rramp ramp inp 100

* strobe at 1 MHz through a kit buffer on its own supply
vdrv drv 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.5u 1u)
xdrv clk 0 0 drv drv strobe sky130_fd_sc_hd__buf_4

xdut vin 0 inp inn strobe out babreg_cmp

* trim logic input, estimated
cout out 0 5f

* integrate with Gear and tight steps
* With the default step control the set-reset latch was seen to flip for a few
* nanoseconds with both inputs idle, a numerical artefact that tighter steps remove.
.option method=gear trtol=1

* time-step marks every 0.5 ns through the first 8 ns of each strobe edge
* The latch decides within those nanoseconds, and the slow ramp between
* strobes needs no 2 ns steps. Each corner of a mark is a breakpoint.
vmark mark 0 pwl(0n 0 0.5n 1 1n 0 1.5n 1 2n 0 2.5n 1 3n 0 3.5n 1 4n 0 4.5n 1 5n 0 5.5n 1
+ 6n 0 6.5n 1 7n 0 7.5n 1 8n 0 501n 0 501.5n 1 502n 0 502.5n 1 503n 0 503.5n 1 504n 0
+ 504.5n 1 505n 0 505.5n 1 506n 0 506.5n 1 507n 0 507.5n 1 508n 0 508.5n 1 509n 0 1000n 0) td=0.5u r=0
rmark mark 0 1k

.control
set num_threads=1
save v(out) v(ramp) v(trim) v(strobe) v(vin) i(vin)
tran 2n 301u 0 50n
let half = v(vin)[0] / 2

* supply current late in the last precharge phase
meas tran idle_current avg i(vin) from=300.2u to=300.45u
let idle_current_na = -1e9 * idle_current
echo "idle_current_na = $&idle_current_na"

* find the first strobe whose latched decision is high
let k = 0
let found = -1
while k < 300
  let t_sample = 0.5u + k * 1u + 0.45u
  meas tran out_sample find v(out) at=$&t_sample
  if out_sample > half
    let found = k
    break
  end
  let k = k + 1
end

if found >= 0
  let t_edge = 0.5u + found * 1u
  meas tran v_ramp find v(ramp) at=$&t_edge
  meas tran v_trim find v(trim) at=$&t_edge
  let offset = 1000 * (v_ramp - v_trim)
  echo "first high decision on strobe $&found"
  echo "offset_mv = $&offset"

  * output must stay low through the evaluations before it
  if found > 1
    let t_stop = t_edge - 0.1u
    meas tran out_peak max v(out) from=1.5u to=$&t_stop
    echo "out_peak_before_trip_v = $&out_peak"
  end
else
  echo "no decision went high within +-15 mV"
end
.endc
.end
