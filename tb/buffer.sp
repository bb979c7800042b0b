* Duftank buffer bench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/duftank_buffer.spice
.include spice/tspc_div2_first.spice
.include spice/tspc_div2.spice
.include spice/duftank_divider.spice
.include tb/mixer_load.spice

.param vdd=1.8
.param fin=2.44e9
.param ten=20n
.param tdown=62n

* supplies, buffer on its own source
vbuf vdd_buf 0 {vdd}
vload vdd 0 {vdd}

* tank drive
vtp src_p 0 sin(0.65 0.45 {fin} 0 0 0)
vtn src_n 0 sin(0.65 0.45 {fin} 0 0 180)
rtp src_p tank_p 100
rtn src_n tank_n 100

* enable through its source resistance
ven en_src 0 pulse(0 {vdd} {ten} 100p 100p {tdown-ten-100p} 1)
ren en_src en 1k

* buffer and its loads
xbuf tank_p tank_n en lo_p lo_n vdd_buf 0 duftank_buffer
xdiv lo_p en clk_div vdd 0 duftank_divider
xmixp lo_p vdd 0 mixer_gate
xmixn lo_n vdd 0 mixer_gate
xnext clk_div vdd 0 digital_input

* stand-in for the counter's input
.subckt digital_input in vdd vss
xn vss in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xp vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
.ends digital_input

* loop-gain probes, zero at DC
iprobe_in_p 0 xbuf.in_p dc 0 ac 0
iprobe_x_p 0 xbuf.x_p dc 0 ac 0
iprobe_in_n 0 xbuf.in_n dc 0 ac 0
iprobe_x_n 0 xbuf.x_n dc 0 ac 0

.control
set num_threads=1
save lo_p lo_n xbuf.in_p xbuf.in_n xbuf.x_p xbuf.x_n vdd_buf i(vbuf)

* run power-down, enable, power-down
tran 2p 96n 0 2p
let vsup = v(vdd_buf)[0]
let mid = vsup/2
let tper = 1/2.44e9
let ten = 20e-9 + 50e-12
let fail = 0
let tend = 50e-9 + 20*tper
let tpd = 85e-9 + 24*tper

* measure duty cycle and levels over 20 periods of each output
foreach side lo_p lo_n
  let nper = 20
  let k = 1
  let thigh = 0
  let minhigh = 1e30
  let maxlow = -1e30
  while k <= nper
    let tr1 = -1e30
    let tr2 = -1e30
    let tf1 = -1e30
    let top = -1e30
    let bottom = -1e30
    meas tran tr1 when v($side)=mid rise=$&k td=50n
    let k1 = k + 1
    meas tran tr2 when v($side)=mid rise=$&k1 td=50n
    meas tran tf1 when v($side)=mid fall=1 td=$&tr1
    meas tran top max v($side) from=$&tr1 to=$&tr2
    meas tran bottom min v($side) from=$&tr1 to=$&tr2
    if tr1 < -1e29 | tr2 < -1e29 | tf1 < -1e29 | top < -1e29 | bottom < -1e29
      let fail = 1
    end
    if k = 1
      let tstart = tr1
    end
    let thigh = thigh + tf1 - tr1
    if top < minhigh
      let minhigh = top
    end
    if bottom > maxlow
      let maxlow = bottom
    end
    let k = k + 1
  end
  let duty_$side = 100*thigh/(tr2 - tstart)
  let swing_$side = 100*(minhigh - maxlow)/vsup
end
let duty_p_pct = duty_lo_p
let duty_n_pct = duty_lo_n
let swing_p_pct = swing_lo_p
let swing_n_pct = swing_lo_n

* find the self-bias settling from one-period averages of each first-stage input
let bias_settle = 0
foreach node xbuf.in_p xbuf.in_n
  let final = -1e30
  meas tran final avg v($node) from=50n to=$&tend
  let nwin = floor((60e-9 - ten)/tper)
  let k = 0
  let last = 0
  while k < nwin
    let t1 = ten + k*tper
    let t2 = t1 + tper
    let mean = -1e30
    meas tran mean avg v($node) from=$&t1 to=$&t2
    if mean < -1e29 | final < -1e29
      let fail = 1
    end
    if abs(mean - final) > 0.01*final
      let last = t2 - ten
    end
    let k = k + 1
  end
  if last > bias_settle
    let bias_settle = last
  end
end
let bias_settle_ns = 1e9*bias_settle

* average the supply current enabled and in power-down
let ion = -1e30
let ioff = -1e30
meas tran ion avg i(vbuf) from=50n to=$&tend
meas tran ioff avg i(vbuf) from=85n to=$&tpd
let idd_ma = -1e3*ion
let pd_idd_na = -1e9*ioff
if ion < -1e29 | ioff < -1e29
  let fail = 1
end

* print the figures
echo "duty_p_pct = $&duty_p_pct"
echo "duty_n_pct = $&duty_n_pct"
echo "swing_p_pct = $&swing_p_pct"
echo "swing_n_pct = $&swing_n_pct"
echo "bias_settle_ns = $&bias_settle_ns"
echo "idd_ma = $&idd_ma"
echo "pd_idd_na = $&pd_idd_na"
if fail > 0
  echo "Error: a transient measurement of the buffer bench found nothing"
  quit 1
end

* hold en high for the loop gain
alter @ven[pulse] = [ $&vsup $&vsup 0 100p 100p 1 2 ]

* inject at the input and at the output of each first stage
set pm_fail = 0
foreach side p n
  alter iprobe_in_$side acmag = 1
  ac dec 40 1meg 50g
  set first = $curplot
  let z11 = v(xbuf.in_$side)
  let z21 = v(xbuf.x_$side)
  alter iprobe_in_$side acmag = 0
  alter iprobe_x_$side acmag = 1
  ac dec 40 1meg 50g
  alter iprobe_x_$side acmag = 0
  let z12 = v(xbuf.in_$side)
  let z22 = v(xbuf.x_$side)
  let gain = z12*({$first}.z21 - z12)/(z12*z12 - {$first}.z11*z22)
  let gain_mag = mag(gain)
  let gain_ph = 180/pi*cph(gain)
  let fu = -1e30
  let pu = -1e30
  meas ac fu when gain_mag=1 cross=last
  meas ac pu find gain_ph at=$&fu
  if fu < -1e29 | pu < -1e29
    set pm_fail = 1
  end
  let pm = 180 + pu
  set pm_$side = "$&pm"
end

* report the smaller margin
let phase_margin_deg = $pm_p
if $pm_n < $pm_p
  let phase_margin_deg = $pm_n
end
echo "phase_margin_deg = $&phase_margin_deg"
if $pm_fail > 0
  echo "Error: the loop gain of the buffer bench never crossed unity"
  quit 1
end
.endc

.end
