linear stage loop gain and closed-loop bandwidth
* ---------------------------------------------------------------------------
* linear.sp  Loop gain and bandwidth of the linear stage
* ---------------------------------------------------------------------------

.include spice/akeso.spice

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------
vsupply  supply   0        {vdd}
rsupply  supply   supply_l 20m
lsupply  supply_l vdd      1n

vreference vref_source 0 dc 1.25 ac 0
rreference vref_source vref 50

* enabled, switcher off, trim code 10
ven     en    0 {vdd}
vswen   swen  0 0
vtest   test  0 0
vtsel   tsel  0 0
vatest  atest 0 0
vtrim3  trim3 0 {vdd}
vtrim2  trim2 0 0
vtrim1  trim1 0 {vdd}
vtrim0  trim0 0 0

xcore vdd vdd 0 0 vref vout vfb lx en swen trim3 trim2 trim1 trim0 test tsel atest
+     tout akeso_core

* ---------------------------------------------------------------------------
* Tian probe between the drains and the divider
* ---------------------------------------------------------------------------
vprobe vfb vout dc 0 ac 0
iprobe 0 vout dc 0 ac 0

* ---------------------------------------------------------------------------
* Load
* ---------------------------------------------------------------------------
rload vout 0 25

* The coil's far end is a current source on a 1 F capacitor, so the coil
* carries an exact DC current and its far end is grounded at AC.
lcoil_forced vout      forced_mid 4.7u
rcoil_forced forced_mid forced_end 1
icoil_forced 0 forced_end dc 0
ccoil_forced forced_end 0 1

* linear-only mode, coil back to the switch node
lcoil_lx vout  lx_mid 4.7u
rcoil_lx lx_mid lx    1

.control
set num_threads=1
setplot new
set results = $curplot

* ---------------------------------------------------------------------------
* Operating points
* ---------------------------------------------------------------------------
* The nine forced-coil points hold VOUT at 1, 2.5 and 4 V with the linear
* stage sourcing 30 mA, idle and sinking 30 mA. The last three return the
* coil to LX, so MP carries the whole 25 ohm load.
set tags = ( v1_src v1_idle v1_sink v2p5_src v2p5_idle v2p5_sink v4_src v4_idle v4_sink lin_v1 lin_v2p5 lin_v4 )
compose references values 0.5  0.5  0.5  1.25 1.25 1.25 2.0  2.0  2.0  0.5 1.25 2.0
compose linear     values 0.03 0    (-0.03) 0.03 0    (-0.03) 0.03 0    (-0.03) 0   0    0
compose forced     values 1    1    1    1    1    1    1    1    1    0   0    0
let points = length(references)
let margins = vector(points)
let bandwidths = vector(points)
let failures = 0
let k = 0

while k < points
  let number = k + 1
  set tag = $tags[$&number]
  let reference = references[k]
  let coil_current = 2 * reference / 25 - linear[k]
  if forced[k] > 0
    alter rcoil_forced = 1
    alter rcoil_lx = 1e12
  else
    alter rcoil_forced = 1e12
    alter rcoil_lx = 1
    let coil_current = 0
  end
  alter vreference dc = $&reference
  alter icoil_forced dc = $&coil_current

  op
  let vout_v = v(vout)
  let linear_ma = 1e3 * (v(vout) / 25 + i(lcoil_forced) + i(lcoil_lx))
  set operating = $curplot

* voltage injection
  alter @vreference[acmag] = 0
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1k 2g
  set first = $curplot

* current injection
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1k 2g
  set second = $curplot

* Tian's loop gain from the two runs
  let b = {$first}.v(vout)
  let d = -{$first}.i(vprobe)
  let a = v(vout)
  let c = -i(vprobe)
  let loop = -1 / (1 - 1 / (2 * (b * c - a * d) - b + c))
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  let crossover = -1
  let phase = -1e6
  meas ac crossover when loop_mag=1 fall=1
  meas ac phase find loop_phase when loop_mag=1 fall=1
  let above = loop_mag gt 1
  let last = length(above) - 1
  let crossings = mean(abs(above[1,last] - above[0,last-1])) * last

* closed loop with the probe shorted
* The coil loads VOUT with 1 ohm at low frequency, so the -3 dB level is
* taken from the gain at the first point (1 kHz), not from the ideal 2.
  alter @iprobe[acmag] = 0
  alter @vreference[acmag] = 1
  ac dec 40 1k 2g
  let closed = mag(v(vout) / v(vref))
  let closed_norm = closed / closed[0]
  let bandwidth = -1
  meas ac bandwidth when closed_norm=0.70795 fall=1
  alter @vreference[acmag] = 0
  set third = $curplot

* sentinels left in place mark a failed measure
  setplot $results
  let failures_before = failures
  let crossover = {$second}.crossover
  let phase = {$second}.phase
  let crossings = {$second}.crossings
  let bandwidth = {$third}.bandwidth
  if crossover < 0
    let failures = failures + 1
  end
  if phase < -1e5
    let failures = failures + 1
  end
* the margin holds only for a loop that crosses unity once
  if crossings > 1
    let failures = failures + 1
  end
  if bandwidth < 0
    let failures = failures + 1
  end
  let margins[k] = 180 + phase
  let bandwidths[k] = bandwidth / 1e6
  let pm_deg_{$tag} = 180 + phase
  let fc_mhz_{$tag} = crossover / 1e6
  let bw_mhz_{$tag} = bandwidth / 1e6
  let vout_v_{$tag} = {$operating}.vout_v
  let linear_ma_{$tag} = {$operating}.linear_ma
  if failures = failures_before
    print pm_deg_{$tag} fc_mhz_{$tag} bw_mhz_{$tag} vout_v_{$tag} linear_ma_{$tag}
  end
  if number = points
    let vout_peak_v = {$operating}.vout_v
  end
  let k = k + 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
if failures > 0
  echo "linear: $&failures measures failed, no figures printed"
  quit 1
end
* The bandwidth row reads the nine tracking points. In linear-only mode at
* 160 mA the output PMOS is in triode, so that bandwidth is printed apart.
let pm_deg = vecmin(margins)
let bw_mhz = vecmin(bandwidths[0,8])
let bw_mhz_linear_only = vecmin(bandwidths[9,11])
print pm_deg
print bw_mhz
print bw_mhz_linear_only
print vout_peak_v
.endc
.end
