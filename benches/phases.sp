Ankaline phases: clkgen, two-port delays and twelve loaded phase drivers
* ============================================================================
* phases.sp
* Overlap, gap, period and width of the switch phases
* ============================================================================

* ---------------------------------------------------------------- supply and inputs
vsupply   vdd     0  {vdd}
vrun      run     0  {vdd}

* 800 MHz bench clock, 50% duty at half swing, 50 ps edges, through 50 ohm
vclock    source  0  PULSE(0 {vdd} 0.2n 50p 50p 575p 1.25n)
rclock    source  clk_in  50

xclock    clk_in  run  ph0  ph1  ph2  ph3  vdd  0  clkgen

* ---------------------------------------------------------------- phase routes
* Wire load estimates of the routes from clkgen to its three drivers
croute0       ph0       0         60f
croute1       ph1       0         60f
croute2       ph2       0         60f
croute3       ph3       0         60f

* ---------------------------------------------------------------- two-port delays
xdelay0       ph0       pd0       vdd   0   phase_delay
xdelay1       ph1       pd1       vdd   0   phase_delay
xdelay2       ph2       pd2       vdd   0   phase_delay
xdelay3       ph3       pd3       vdd   0   phase_delay
croute_pd0    pd0       0         60f
croute_pd1    pd1       0         60f
croute_pd2    pd2       0         60f
croute_pd3    pd3       0         60f

* ---------------------------------------------------------------- drivers
xdrive_in0    ph0       g_in_0    vdd   0   shunt_driver
xdrive_two0   pd0       g_two_0   vdd   0   phase_driver
xdrive_out0   ph0       g_out_0   vdd   0   shunt_driver
xdrive_in1    ph1       g_in_1    vdd   0   shunt_driver
xdrive_two1   pd1       g_two_1   vdd   0   phase_driver
xdrive_out1   ph1       g_out_1   vdd   0   shunt_driver
xdrive_in2    ph2       g_in_2    vdd   0   shunt_driver
xdrive_two2   pd2       g_two_2   vdd   0   phase_driver
xdrive_out2   ph2       g_out_2   vdd   0   shunt_driver
xdrive_in3    ph3       g_in_3    vdd   0   shunt_driver
xdrive_two3   pd3       g_two_3   vdd   0   phase_driver
xdrive_out3   ph3       g_out_3   vdd   0   shunt_driver

* ---------------------------------------------------------------- switch gates
* Wire load estimates of the driver to switch routes as in the sections,
* then the kit switches with every source and drain at 0 V
cgate_in0     g_in_0    0         45f
cgate_two0    g_two_0   0         40f
cgate_out0    g_out_0   0         45f
cgate_in1     g_in_1    0         45f
cgate_two1    g_two_1   0         40f
cgate_out1    g_out_1   0         45f
cgate_in2     g_in_2    0         45f
cgate_two2    g_two_2   0         40f
cgate_out2    g_out_2   0         45f
cgate_in3     g_in_3    0         45f
cgate_two3    g_two_3   0         40f
cgate_out3    g_out_3   0         45f
xswitch_in0   0   g_in_0    0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=225 nf=22 ad=32.62 as=35.59 pd=231.4 ps=252.4
+ nrd=0.001289 nrs=0.001289 sa=0 sb=0 sd=0 mult=1
xswitch_two0a 0   g_two_0   0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=75 nf=8 ad=10.88 as=13.59 pd=77.32 ps=96.65
+ nrd=0.003867 nrs=0.003867 sa=0 sb=0 sd=0 mult=1
xswitch_two0b 0   g_two_0   0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=75 nf=8 ad=10.88 as=13.59 pd=77.32 ps=96.65
+ nrd=0.003867 nrs=0.003867 sa=0 sb=0 sd=0 mult=1
xswitch_out0  0   g_out_0   0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=225 nf=22 ad=32.62 as=35.59 pd=231.4 ps=252.4
+ nrd=0.001289 nrs=0.001289 sa=0 sb=0 sd=0 mult=1
xswitch_in1   0   g_in_1    0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=225 nf=22 ad=32.62 as=35.59 pd=231.4 ps=252.4
+ nrd=0.001289 nrs=0.001289 sa=0 sb=0 sd=0 mult=1
xswitch_two1a 0   g_two_1   0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=75 nf=8 ad=10.88 as=13.59 pd=77.32 ps=96.65
+ nrd=0.003867 nrs=0.003867 sa=0 sb=0 sd=0 mult=1
xswitch_two1b 0   g_two_1   0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=75 nf=8 ad=10.88 as=13.59 pd=77.32 ps=96.65
+ nrd=0.003867 nrs=0.003867 sa=0 sb=0 sd=0 mult=1
xswitch_out1  0   g_out_1   0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=225 nf=22 ad=32.62 as=35.59 pd=231.4 ps=252.4
+ nrd=0.001289 nrs=0.001289 sa=0 sb=0 sd=0 mult=1
xswitch_in2   0   g_in_2    0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=225 nf=22 ad=32.62 as=35.59 pd=231.4 ps=252.4
+ nrd=0.001289 nrs=0.001289 sa=0 sb=0 sd=0 mult=1
xswitch_two2a 0   g_two_2   0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=75 nf=8 ad=10.88 as=13.59 pd=77.32 ps=96.65
+ nrd=0.003867 nrs=0.003867 sa=0 sb=0 sd=0 mult=1
xswitch_two2b 0   g_two_2   0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=75 nf=8 ad=10.88 as=13.59 pd=77.32 ps=96.65
+ nrd=0.003867 nrs=0.003867 sa=0 sb=0 sd=0 mult=1
xswitch_out2  0   g_out_2   0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=225 nf=22 ad=32.62 as=35.59 pd=231.4 ps=252.4
+ nrd=0.001289 nrs=0.001289 sa=0 sb=0 sd=0 mult=1
xswitch_in3   0   g_in_3    0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=225 nf=22 ad=32.62 as=35.59 pd=231.4 ps=252.4
+ nrd=0.001289 nrs=0.001289 sa=0 sb=0 sd=0 mult=1
xswitch_two3a 0   g_two_3   0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=75 nf=8 ad=10.88 as=13.59 pd=77.32 ps=96.65
+ nrd=0.003867 nrs=0.003867 sa=0 sb=0 sd=0 mult=1
xswitch_two3b 0   g_two_3   0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=75 nf=8 ad=10.88 as=13.59 pd=77.32 ps=96.65
+ nrd=0.003867 nrs=0.003867 sa=0 sb=0 sd=0 mult=1
xswitch_out3  0   g_out_3   0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=225 nf=22 ad=32.62 as=35.59 pd=231.4 ps=252.4
+ nrd=0.001289 nrs=0.001289 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
save v(vdd) i(vsupply) v(g_in_0) v(g_in_1) v(g_in_2) v(g_in_3)
+ v(g_two_0) v(g_two_1) v(g_two_2) v(g_two_3) v(g_out_0) v(g_out_1) v(g_out_2) v(g_out_3)
tran 1p 25n 0 2p

* The window starts at 10 ns, once the divider runs.  Edges are counted up to
* half a nanosecond before the end of the run, as the measures are.  The
* switch threshold is 0.4 V: a 150 um switch there is above 700 kohm at
* ff_cold and above 20 kohm at ff, 85 C (DC sweep of the kit's nfet_01v8).
let threshold = 0.4
let window = 10n
let points = length(time)
let stop = time[points - 1] - 0.5n
* A step counts only when both its samples lie inside, so that a crossing
* just before the start is not counted where the measures cannot find it.
let counted = (time[0,points-2] ge window) * (time[1,points-1] le stop)
let supply = v(vdd)[0]
let half = supply / 2
let missing = 0

* ---------------------------------------------------------------- overlap and gap
* Each rising gate is paired with the first fall of the gate before it that
* comes later than half a clock period before the rise.
let gap = 1
foreach section in two out
  foreach k 0 1 2 3
    let kn = $k + 1 - 4 * floor(($k + 1) / 4)
    set next = "$&kn"
    let third = -1
    meas tran third when v(g_{$section}_{$next})=$&threshold rise=3 td=$&window to=$&stop > /dev/null
    if third < 0
      echo "phases: g_{$section}_{$next} rises fewer than three times in the window"
      let missing = missing + 1
    end
    let above = v(g_{$section}_{$next}) gt threshold
    let steps = above[1,points-1] - above[0,points-2]
    let count = nint(mean((steps gt 0.5) * counted) * (points - 1))
    let n = 1
    while n <= count
      let rise = -1
      let fall = -1
      meas tran rise when v(g_{$section}_{$next})=$&threshold rise=$&n td=$&window to=$&stop > /dev/null
      let start = rise - 1.25n
      meas tran fall when v(g_{$section}_{$k})=$&threshold fall=1 td=$&start to=$&stop > /dev/null
      if rise < 0 or fall < 0
        echo "phases: no hand-over from g_{$section}_{$k} to g_{$section}_{$next}"
        let missing = missing + 1
      else
        if rise - fall < gap
          let gap = rise - fall
        end
      end
      let n = n + 1
    end
  end
end

* ---------------------------------------------------------------- period and width
* At half the supply on the input one-port gates (entries 0 to 3) and the
* two-port gates (4 to 7), averaged over the window
let periods = vector(8)
let widths = vector(8)
let offset = 0
foreach section in two
  foreach k 0 1 2 3
    let index = offset + $k
    let above = v(g_{$section}_{$k}) gt half
    let steps = above[1,points-1] - above[0,points-2]
    let count = nint(mean((steps gt 0.5) * counted) * (points - 1))
    let first = -1
    let last = -1
    meas tran first when v(g_{$section}_{$k})=$&half rise=1 td=$&window to=$&stop > /dev/null
    meas tran last when v(g_{$section}_{$k})=$&half rise=3 td=$&window to=$&stop > /dev/null
    if first < 0 or last < 0
      echo "phases: g_{$section}_{$k} rises fewer than three times in the window"
      let missing = missing + 1
    else
      meas tran last when v(g_{$section}_{$k})=$&half rise=$&count td=$&window to=$&stop > /dev/null
      let width_sum = 0
      let n = 1
      while n < count
        let m = n + 1
        let rise = -1
        let next_rise = -1
        let fall = -1
        meas tran rise when v(g_{$section}_{$k})=$&half rise=$&n td=$&window to=$&stop > /dev/null
        meas tran next_rise when v(g_{$section}_{$k})=$&half rise=$&m td=$&window to=$&stop > /dev/null
        meas tran fall when v(g_{$section}_{$k})=$&half fall=1 td=$&rise to=$&next_rise > /dev/null
        if rise < 0 or next_rise < 0 or fall < 0
          let missing = missing + 1
        end
        let width_sum = width_sum + fall - rise
        let n = n + 1
      end
      let periods[index] = (last - first) / (count - 1) * 1e9
      let widths[index] = width_sum / (count - 1) * 1e9
    end
  end
  let offset = offset + 4
end

* Largest minus smallest of the four widths, the worse of the two sections
let shunt_spread = vecmax(widths[0,3]) - vecmin(widths[0,3])
let twoport_spread = vecmax(widths[4,7]) - vecmin(widths[4,7])
let spread = shunt_spread
if twoport_spread > spread
  let spread = twoport_spread
end

* ---------------------------------------------------------------- two-port delay
* Rise and fall of each two-port gate after the input one-port gate of the
* same phase, at half the supply, averaged over the four phases
let delay_rise = 0
let delay_fall = 0
foreach k 0 1 2 3
  let shunt_rise = -1
  let shunt_fall = -1
  let two_rise = -1
  let two_fall = -1
  meas tran shunt_rise when v(g_in_{$k})=$&half rise=1 td=$&window to=$&stop > /dev/null
  meas tran two_rise when v(g_two_{$k})=$&half rise=1 td=$&shunt_rise to=$&stop > /dev/null
  meas tran shunt_fall when v(g_in_{$k})=$&half fall=1 td=$&shunt_rise to=$&stop > /dev/null
  meas tran two_fall when v(g_two_{$k})=$&half fall=1 td=$&two_rise to=$&stop > /dev/null
  if shunt_rise < 0 or two_rise < 0 or shunt_fall < 0 or two_fall < 0
    echo "phases: no two-port edges after g_in_{$k}"
    let missing = missing + 1
  end
  let delay_rise = delay_rise + (two_rise - shunt_rise) / 4
  let delay_fall = delay_fall + (two_fall - shunt_fall) / 4
end

* ---------------------------------------------------------------- edges
* Slowest 10% to 90% rise and fall over the twelve gates, each edge found
* from its crossing of half the supply
let rise_time = 0
let fall_time = 0
if missing = 0
  let low = 0.1 * supply
  let high = 0.9 * supply
  foreach section in two out
    foreach k 0 1 2 3
      let middle = -1
      meas tran middle when v(g_{$section}_{$k})=$&half rise=1 td=$&window to=$&stop > /dev/null
      let before = middle - 0.3n
      let edge = -1
      meas tran edge trig v(g_{$section}_{$k}) val=$&low rise=1 td=$&before targ v(g_{$section}_{$k}) val=$&high rise=1 td=$&before > /dev/null
      if middle < 0 or edge < 0
        let missing = missing + 1
      end
      if edge > rise_time
        let rise_time = edge
      end
      let middle = -1
      meas tran middle when v(g_{$section}_{$k})=$&half fall=1 td=$&window to=$&stop > /dev/null
      let before = middle - 0.3n
      let edge = -1
      meas tran edge trig v(g_{$section}_{$k}) val=$&high fall=1 td=$&before targ v(g_{$section}_{$k}) val=$&low fall=1 td=$&before > /dev/null
      if middle < 0 or edge < 0
        let missing = missing + 1
      end
      if edge > fall_time
        let fall_time = edge
      end
    end
  end
end

* ---------------------------------------------------------------- supply power
* Four 400 MHz periods of clkgen, drivers and switch gates
let current = 1
meas tran current avg i(vsupply) from=$&window to=20n > /dev/null
if current > 0
  let missing = missing + 1
end

* ---------------------------------------------------------------- figures
if missing > 0
  echo "phases: $&missing measures found nothing, no figures printed"
else
  let overlap = 0
  if gap < 0
    let overlap = -gap * 1e12
  end
  let gap_ps = gap * 1e12
  let rise_ps = rise_time * 1e12
  let fall_ps = fall_time * 1e12
  let power = -current * supply * 1e3
  echo "overlap_ps = $&overlap"
  echo "gap_ps = $&gap_ps"
  foreach k 0 1 2 3
    let period = periods[$k]
    let width = widths[$k]
    let two_width = widths[$k + 4]
    echo "ph{$k}_period_ns = $&period"
    echo "shunt_ph{$k}_width_ns = $&width"
    echo "twoport_ph{$k}_width_ns = $&two_width"
  end
  let shunt_spread_ps = shunt_spread * 1e3
  let twoport_spread_ps = twoport_spread * 1e3
  let spread_ps = spread * 1e3
  echo "shunt_width_spread_ps = $&shunt_spread_ps"
  echo "twoport_width_spread_ps = $&twoport_spread_ps"
  echo "width_spread_ps = $&spread_ps"
  let delay_rise_ps = delay_rise * 1e12
  let delay_fall_ps = delay_fall * 1e12
  echo "twoport_delay_ps = $&delay_rise_ps"
  echo "twoport_fall_delay_ps = $&delay_fall_ps"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "power_mw = $&power"
end
.endc

.end
