* Duftank divider bench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/duftank_buffer.spice
.include spice/tspc_div2.spice
.include spice/duftank_divider.spice
.include tb/mixer_load.spice

.param vdd=1.8
.param fin=2.7e9
.param ten=5n
.options num_threads=1 klu

* supply
vdd vdd 0 {vdd}

* tank drive
vtp src_p 0 sin(0.65 0.45 {fin} 0 0 0)
vtn src_n 0 sin(0.65 0.45 {fin} 0 0 180)
rtp src_p tank_p 100
rtn src_n tank_n 100

* en and run through their source resistance
ven en_src 0 pulse(0 {vdd} {ten} 100p 100p 1 2)
ren en_src en 1k
rrun en_src run 1k

* buffer, divider and their loads
xbuf tank_p tank_n en lo_p lo_n vdd 0 duftank_buffer
xdiv lo_p run clk_div vdd 0 duftank_divider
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
save lo_p clk_div vdd
let nskip = 2
let nper = 8
let lost = 0

foreach fin 2.7e9 3.3e9
  set tag = "2g7"
  if $fin > 3e9
    set tag = "3g3"
  end

  * run one input frequency
  alter @vtp[sin] = [ 0.65 0.45 $fin 0 0 0 ]
  alter @vtn[sin] = [ 0.65 0.45 $fin 0 0 180 ]
  let tstop = 5e-9 + (nskip + nper + 2)*16/$fin
  tran 2p $&tstop 0 2p
  let mid = v(vdd)[0]/2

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

if lost > 0
  quit 1
end
.endc

.end
