* Duftank divider bench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/duftank_buffer.spice
.include spice/tspc_div2_first.spice
.include spice/tspc_div2.spice
.include spice/duftank_divider.spice
.include tb/mixer_load.spice

.param vdd=1.8
.param fin=2.7e9
.param ten=5n
.options num_threads=1 klu

* supplies, the divider on its own source so that its current can be read
vdd vdd 0 {vdd}
vdd_div vdd_div 0 {vdd}

* tank drive
* The second source on each side cancels the first from its delay on, which the
* stopped-clock run sets to a whole number of periods.
vtp src_p stop_p sin(0.65 0.45 {fin} 0 0 0)
vtn src_n stop_n sin(0.65 0.45 {fin} 0 0 180)
vstopp stop_p 0 sin(0 0 {fin} 0 0 180)
vstopn stop_n 0 sin(0 0 {fin} 0 0 0)
rtp src_p tank_p 100
rtn src_n tank_n 100

* en and run through their source resistance
ven en_src 0 pulse(0 {vdd} {ten} 100p 100p 1 2)
ren en_src en 1k
rrun en_src run 1k

* buffer, divider and their loads
xbuf tank_p tank_n en lo_p lo_n vdd 0 duftank_buffer
xdiv lo_p run clk_div vdd_div 0 duftank_divider
xmixp lo_p vdd 0 mixer_gate
xmixn lo_n vdd 0 mixer_gate
xnext clk_div vdd 0 digital_input

* stand-in for the counter's input
.subckt digital_input in vdd vss
xn vss in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xp vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
.ends digital_input

.control
set num_threads=1
save lo_p clk_div vdd i(vdd_div) xdiv.q1 xdiv.q2 xdiv.q3 xdiv.q4
let nskip = 2
let nper = 8
let lost = 0
let pd_keep = 1
let run_keep = 1
let tquiet = 400e-9
let stopped = 0
let bad_stop = 0
let tcut = 0
let tstart = 0

foreach fin 2.7e9 3.3e9
  set tag = "2g7"
  if $fin > 3e9
    set tag = "3g3"
  end

  * run one input frequency
  alter @vtp[sin] = [ 0.65 0.45 $fin 0 0 0 ]
  alter @vtn[sin] = [ 0.65 0.45 $fin 0 0 180 ]
  alter @vstopp[sin] = [ 0 0 $fin 0 0 180 ]
  alter @vstopn[sin] = [ 0 0 $fin 0 0 0 ]
  let tstop = 5e-9 + (nskip + nper + 2)*16/$fin
  tran 2p $&tstop 0 2p
  let mid = v(vdd)[0]/2

  * divider supply current, in power-down before en and running at 3.3 GHz
  if $fin < 3e9
    let pd_mean = 1
    meas tran pd_mean avg i(vdd_div) from=1n to=4.5n
    let pd_keep = pd_mean
  else
    let tr_first = -1e30
    let tr_last = -1e30
    let run_mean = 1
    meas tran tr_first when v(clk_div)=mid rise=$&nskip
    meas tran tr_last when v(clk_div)=mid rise=$&nper
    if tr_first > -1e29 & tr_last > -1e29
      meas tran run_mean avg i(vdd_div) from=$&tr_first to=$&tr_last
    end
    let run_keep = run_mean
  end

  * count lo_p rising edges in every clk_div period after the skipped ones
  let worst = 16
  let lowest = 1e9
  let highest = -1
  let thigh = 0
  let tfirst = 0
  let tlast = 0
  let broken = 0
  let k = nskip + 1
  while k <= nskip + nper
    let k1 = k + 1
    let tr1 = -1e30
    let tr2 = -1e30
    let tf1 = -1e30
    meas tran tr1 when v(clk_div)=mid rise=$&k
    meas tran tr2 when v(clk_div)=mid rise=$&k1
    meas tran tf1 when v(clk_div)=mid fall=1 td=$&tr1
    if tr1 < -1e29 | tr2 < -1e29 | tf1 < -1e29
      let broken = 1
      break
    end
    if k = nskip + 1
      let tfirst = tr1
    end
    let tlast = tr2
    let thigh = thigh + tf1 - tr1

    * A failed meas leaves edge at 1e30, so a stalled lo_p ends the count.
    let count = 0
    let edge = tr1
    while edge <= tr2 & count < 64
      let edge = 1e30
      let j = count + 1
      meas tran edge when v(lo_p)=mid rise=$&j td=$&tr1
      if edge <= tr2
        let count = count + 1
      end
    end

    if abs(count - 16) > abs(worst - 16)
      let worst = count
    end
    if count < lowest
      let lowest = count
    end
    if count > highest
      let highest = count
    end
    let k = k + 1
  end

  * report, zero when clk_div ran out of edges
  if broken > 0
    let worst = 0
    let lowest = 0
    let highest = 0
    let duty = 0
    let lost = 1
    echo "Error: clk_div has too few rising edges at $fin Hz"
  else
    let duty = 100*thigh/(tlast - tfirst)
  end
  echo "ratio_{$tag} = $&worst"
  echo "ratio_{$tag}_min = $&lowest"
  echo "ratio_{$tag}_max = $&highest"
  echo "duty_{$tag}_pct = $&duty"
  destroy all
end

* stopped clock: run high and lo_p at rest, once with the tank drive cut after
* 128 cycles at 2.7 GHz and once with a quiet tank from the start
* Leakage at ff and 85 C moves a floating node by about 16 mV/ns, so 400 ns of
* stop takes any unheld node through mid-rail several times over.
foreach quiet 0 1
  set case = "cut"
  if $quiet > 0
    set case = "quiet"
  end
  if $quiet = 0
    let tcut = 128/2.7e9
    alter @vtp[sin] = [ 0.65 0.45 2.7e9 0 0 0 ]
    alter @vtn[sin] = [ 0.65 0.45 2.7e9 0 0 180 ]
    alter @vstopp[sin] = [ 0 0.45 2.7e9 $&tcut 0 180 ]
    alter @vstopn[sin] = [ 0 0.45 2.7e9 $&tcut 0 0 ]
  else
    let tcut = 0
    alter @vtp[sin] = [ 0.65 0 2.7e9 0 0 0 ]
    alter @vtn[sin] = [ 0.65 0 2.7e9 0 0 180 ]
    alter @vstopp[sin] = [ 0 0 2.7e9 0 0 180 ]
    alter @vstopn[sin] = [ 0 0 2.7e9 0 0 0 ]
  end
  let tstart = tcut + 20e-9
  let tstop = tstart + tquiet
  tran 10p $&tstop 0 10p
  let mid = v(vdd)[0]/2

  * count level changes of clk_div and lo_p inside the stop
  let n = length(time)
  let late = time[1,n-1] gt tstart
  let early = time[1,n-1] lt tcut
  let clk_above = v(clk_div) gt mid
  let clk_change = abs(clk_above[1,n-1] - clk_above[0,n-2])
  let lo_above = v(lo_p) gt mid
  let lo_change = abs(lo_above[1,n-1] - lo_above[0,n-2])
  let edges = mean(clk_change * late) * (n - 1)
  let lo_edges = mean(lo_change * late) * (n - 1)
  let run_edges = mean(clk_change * early) * (n - 1)

  * stage outputs at the start of the stop, q4 q3 q2 q1 as a binary number
  let q1 = -1
  let q2 = -1
  let q3 = -1
  let q4 = -1
  meas tran q1 find v(xdiv.q1) at=$&tstart
  meas tran q2 find v(xdiv.q2) at=$&tstart
  meas tran q3 find v(xdiv.q3) at=$&tstart
  meas tran q4 find v(xdiv.q4) at=$&tstart
  if q1 < -0.5 | q2 < -0.5 | q3 < -0.5 | q4 < -0.5
    let bad_stop = 1
  end
  let state = (q1 gt mid) + 2*(q2 gt mid) + 4*(q3 gt mid) + 8*(q4 gt mid)

  if lo_edges > 0
    echo "Error: lo_p still toggles during the $case stop"
    let bad_stop = 1
  end
  if $quiet = 0 & run_edges < 8
    echo "Error: the divider did not run before the cut"
    let bad_stop = 1
  end
  echo "stopped_edges_{$case} = $&edges"
  echo "stop_state_{$case} = $&state"
  let stopped = stopped + edges
  destroy all
end
echo "stopped_edges = $&stopped"

* divider supply currents
if pd_keep > 0.5 | run_keep > 0.5
  echo "Error: divider supply current not measured"
  let lost = 1
end
let pd_na = -pd_keep*1e9
let run_ua = -run_keep*1e6
echo "pd_idd_na = $&pd_na"
echo "div_idd_ua = $&run_ua"

if lost > 0 | bad_stop > 0
  quit 1
end
.endc

.end
