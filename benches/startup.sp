Ankaline startup: supply ramp to four running phases
* ============================================================================
* startup.sp
* Time from supply ramp to four running phases
* ============================================================================

* ---------------------------------------------------------------- supply and inputs
* 0 to vdd in 10 ns through 0.5 ohm, with run following the supply through 1 kohm
vramp     ramp    0  PWL(0 0 1n 0 11n {vdd})
rsupply   ramp    vdd  0.5
rrun      vdd     run  1k

* 800 MHz bench clock, running from the start, 50 ps edges, through 50 ohm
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
save v(ramp) v(vdd) v(g_in_0) v(g_in_1) v(g_in_2) v(g_in_3)
tran 1p 60n 0 5p

* A phase runs once two full periods in a row are within 5% of 2.5 ns with
* widths of 0.40 to 0.85 ns (16% to 34%) at half the supply, every later
* period up to the end of the run does the same, it still rises in the last
* period, and it rises a quarter period after the phase before it.
* phases_ns is the latest end of such a pair of periods, from the supply
* crossing 90%.  When a phase never runs, the measure that looks for it
* finds nothing and no figure is printed.  Edges are counted up to half a
* nanosecond before the end of the run, as the measures are.
let points = length(time)
let supply = v(ramp)[points - 1]
let half = supply / 2
let level = 0.9 * supply
let stop = time[points - 1] - 0.5n
let missing = 0
let settled = vector(4)
let periods = vector(4)
let widths = vector(4)

* ---------------------------------------------------------------- supply at 90%
let ready = -1
meas tran ready when v(vdd)=$&level rise=1 > /dev/null
if ready < 0
  echo "startup: the supply never reaches 90%"
  let missing = missing + 1
end
* A step counts only when both its samples lie inside, so that a crossing
* just before the start is not counted where the measures cannot find it.
let counted = (time[0,points-2] ge ready) * (time[1,points-1] le stop)

* ---------------------------------------------------------------- periods and widths
foreach k 0 1 2 3
  let above = v(g_in_{$k}) gt half
  let steps = above[1,points-1] - above[0,points-2]
  let count = nint(mean((steps gt 0.5) * counted) * (points - 1))
  let last_bad = 0
  let period_sum = 0
  let width_sum = 0
  let n = 1
  while n < count
    let m = n + 1
    let rise = -1
    let next_rise = -1
    let fall = -1
    meas tran rise when v(g_in_{$k})=$&half rise=$&n td=$&ready to=$&stop > /dev/null
    meas tran next_rise when v(g_in_{$k})=$&half rise=$&m td=$&ready to=$&stop > /dev/null
    meas tran fall when v(g_in_{$k})=$&half fall=1 td=$&rise to=$&next_rise > /dev/null
    let period = next_rise - rise
    let width = fall - rise
    if rise < 0 or next_rise < 0 or fall < 0 or abs(period - 2.5n) > 0.125n or width < 0.40n or width > 0.85n
      let last_bad = n
      let period_sum = 0
      let width_sum = 0
    else
      let period_sum = period_sum + period
      let width_sum = width_sum + width
    end
    let n = n + 1
  end

  let m = last_bad + 3
  let settled_at = -1
  meas tran settled_at when v(g_in_{$k})=$&half rise=$&m td=$&ready to=$&stop > /dev/null
  let last_period = stop - 2.625n
  let still_running = -1
  meas tran still_running when v(g_in_{$k})=$&half rise=1 td=$&last_period to=$&stop > /dev/null
  if settled_at < 0 or still_running < 0
    echo "startup: g_in_{$k} has no two good periods in a row that last to the end of the run"
    let missing = missing + 1
  else
    let good = count - 1 - last_bad
    let settled[$k] = settled_at
    let periods[$k] = period_sum / good * 1e9
    let widths[$k] = width_sum / good * 1e9
  end
end

* ---------------------------------------------------------------- order
foreach k 0 1 2 3
  let kn = $k + 1 - 4 * floor(($k + 1) / 4)
  set next = "$&kn"
  let late = stop - 5n
  let reference = -1
  meas tran reference when v(g_in_{$k})=$&half rise=1 td=$&late to=$&stop > /dev/null
  let early = reference + 0.425n
  let limit = reference + 0.825n
  let following = -1
  meas tran following when v(g_in_{$next})=$&half rise=1 td=$&early to=$&limit > /dev/null
  if reference < 0 or following < 0
    echo "startup: g_in_{$next} does not rise a quarter period after g_in_{$k}"
    let missing = missing + 1
  end
end

* ---------------------------------------------------------------- figures
if missing > 0
  echo "startup: four running phases not found, phases_ns not printed"
else
  let latest = vecmax(settled)
  let phases = (latest - ready) * 1e9
  echo "phases_ns = $&phases"
  foreach k 0 1 2 3
    let period = periods[$k]
    let width = widths[$k]
    echo "ph{$k}_period_ns = $&period"
    echo "ph{$k}_width_ns = $&width"
  end
end
.endc

.end
