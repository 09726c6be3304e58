babreg loop gain by Tian's method at VOUT

.include cells/babreg.spice

* supply and reference
Vin vin_source 0 {vdd}
Rin vin_source vin 0.2
Vref vref_source 0 {vref}
Rref vref_source vref 100
Vtrim vtarget_source 0 {vtarget*1.001875}
Rtrim vtarget_source vtrim 1k

* macro at the nominal code, opened at VOUT
* Every path that senses VOUT (divider, Cc, enhancer high-pass, comparator)
* hangs on the sense side, so the probe sees the whole loop.
Xbias vin 0 ib_ea ib_sre ib_pg 0 vin babreg_bias
Xrefdiv vref 0 vr1 vr2 vpg babreg_refdiv
Xcore vin 0 gate sense vr1 vfb vr2 vfb1 ib_ea ib_sre 0 vin babreg_core
Xpass vin 0 gate drive 0 babreg_pass
Xilim vin 0 gate drive vref 0 vin babreg_ilim
Xpgood vin 0 vfb vpg vr1 ib_pg 0 vin pgood babreg_pgood
Xdivider vin 0 sense vfb vfb1 d4 d3 d2 d1 d0 babreg_divider
Xcmp vin 0 sense vtrim strobe cmp babreg_cmp
Xdrive4 0 0 0 vin vin d4 sky130_fd_sc_hd__buf_2
Xdrive3 vin 0 0 vin vin d3 sky130_fd_sc_hd__buf_2
Xdrive2 vin 0 0 vin vin d2 sky130_fd_sc_hd__buf_2
Xdrive1 vin 0 0 vin vin d1 sky130_fd_sc_hd__buf_2
Xdrive0 vin 0 0 vin vin d0 sky130_fd_sc_hd__buf_2
Xdrive_strobe 0 0 0 vin vin strobe sky130_fd_sc_hd__buf_2

* loop probe
Vprobe drive sense dc 0 ac 0
Iprobe 0 drive dc 0 ac 0

* rail decoupling, 100 pF of MIM
Xrail1 drive 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail2 drive 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail3 drive 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail4 drive 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65

Iload drive 0 {iload}

.control
set num_threads=1

* voltage injection
alter Vprobe acmag = 1
alter Iprobe acmag = 0
ac dec 40 10 1G
let tv = -v(drive)/v(sense)

* current injection
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 40 10 1G
let ti = (1 - i(Vprobe))/i(Vprobe)

* combine the two injections
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let freq = real(frequency)
meas ac gain_dc find loop_db at=10

* scan every 0 dB crossing for the worst margin and the last crossover
* Rz can leave a plateau near 0 dB, so the loop may cross more than once.
let points = length(loop_db)
let pm = 1000
let f_unity = 0
let crossings = 0
let k = 1
while k < points
  let before = loop_db[k-1]
  let after = loop_db[k]
  if before*after <= 0
    if before ne after
      let frac = before/(before - after)
      let phase = loop_deg[k-1] + frac*(loop_deg[k] - loop_deg[k-1])
      let margin = 180 + phase
      if margin < pm
        let pm = margin
      end
      let f_unity = freq[k-1]*exp(frac*ln(freq[k]/freq[k-1]))
      let crossings = crossings + 1
    end
  end
  let k = k + 1
end

* gain margin where the phase first reaches -180 degrees
* Without such a point below 1 GHz the figure is the loop's attenuation at
* 1 GHz, a lower bound.
let gm = -loop_db[points-1]
let k = 1
let found = 0
while k < points
  if found = 0
    if loop_deg[k] <= -180
      let frac = (loop_deg[k-1] + 180)/(loop_deg[k-1] - loop_deg[k])
      let gm = -(loop_db[k-1] + frac*(loop_db[k] - loop_db[k-1]))
      let found = 1
    end
  end
  let k = k + 1
end

if crossings = 0
  echo "no 0 dB crossing between 10 Hz and 1 GHz"
else
  echo "pm_deg = $&pm"
  echo "unity_hz = $&f_unity"
  echo "crossings = $&crossings"
  echo "gain_margin_db = $&gm"
end
echo "dc_gain_db = $&gain_dc"
.endc
.end
