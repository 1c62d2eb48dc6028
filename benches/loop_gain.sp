linear stage loop gain against frequency at its nine tracking points
* ---------------------------------------------------------------------------
* loop_gain.sp  Tian-probe loop gain tables of the linear stage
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

* coil current forced at DC, far end grounded at AC
lcoil_forced vout      forced_mid 4.7u
rcoil_forced forced_mid forced_end 1
icoil_forced 0 forced_end dc 0
ccoil_forced forced_end 0 1

* switch node left open with the switcher off
lcoil_lx vout  lx_mid 4.7u
rcoil_lx lx_mid lx    1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot new
set results = $curplot

* ---------------------------------------------------------------------------
* The nine tracking points of the linear bench
* ---------------------------------------------------------------------------
set tags = ( v1_src v1_idle v1_sink v2p5_src v2p5_idle v2p5_sink v4_src v4_idle v4_sink )
compose references values 0.5  0.5  0.5  1.25 1.25 1.25 2.0  2.0  2.0
compose linear     values 0.03 0    (-0.03) 0.03 0    (-0.03) 0.03 0    (-0.03)
let points = length(references)
let failures = 0
let k = 0

while k < points
  let number = k + 1
  set tag = $tags[$&number]
  let reference = references[k]
  let coil_current = 2 * reference / 25 - linear[k]
  alter vreference dc = $&reference
  alter icoil_forced dc = $&coil_current
  op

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
  let loop_db = db(loop)
  let loop_phase_deg = 180 / pi * cph(loop)
  let loop_mag = mag(loop)
  let crossover = -1
  let phase = -1e6
  meas ac crossover when loop_mag=1 fall=1
  meas ac phase find loop_phase_deg when loop_mag=1 fall=1
  wrdata loop_{$tag}.dat loop_db loop_phase_deg

* closed loop with the probe shorted, -3 dB from the 1 kHz level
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
  let bandwidth = {$third}.bandwidth
  if crossover < 0
    let failures = failures + 1
  end
  if phase < -1e5
    let failures = failures + 1
  end
  if bandwidth < 0
    let failures = failures + 1
  end
  let pm_deg_{$tag} = 180 + phase
  let fc_mhz_{$tag} = crossover / 1e6
  let bw_mhz_{$tag} = bandwidth / 1e6
  if failures = failures_before
    print pm_deg_{$tag} fc_mhz_{$tag} bw_mhz_{$tag}
  end
  let k = k + 1
end

if failures > 0
  echo "loop_gain: $&failures measures failed"
  quit 1
end
.endc
.end
