* Duftank counter in d_cosim
*
* Build the counter from the project root before the run:
*   iverilog -g2012 -s duftank_counter_cosim -o build/rtl/duftank_counter_cosim.vvp rtl/duftank_counter_cosim.sv rtl/duftank_counter.sv
* The model line names the image relative to the run folder, because ngspice lowers the
* case of that line. Copy the image there before the run.

.param vdd=1.8
.csparam threshold={vdd/2}

* Supply and enable
vsupply vdd 0 {vdd}
venable enable_source 0 pulse(0 {vdd} 50n 100p 100p 10u 20u)
renable enable_source rst_n 1k
cenable rst_n 0 20f

* Reference, gated on 13 ns after the enable edge
vref ref_source 0 pulse(0 {vdd} 63.1n 100p 100p 15.525n 31.25n)
rref ref_source ref 200
cref ref 0 20f

* Divided clock, 152.625 MHz, free phase
vdiv div_source 0 pulse(0 {vdd} 1.37n 100p 100p 3.176n 6.552n)
rdiv div_source clk_div 200
cdiv clk_div 0 20f

* Detector flag, set during the wake-up wait
vflag flag_source 0 pulse(0 {vdd} 400n 100p 100p 10u 20u)
rflag flag_source flag 1k
cflag flag 0 20f

* Bridges and counter
* d_cosim takes [rst_n flag clk_div ref] as inputs[3:0], most significant first.
abridge_in [rst_n flag clk_div ref] [rst_n_d flag_d clk_div_d ref_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

acounter [rst_n_d flag_d clk_div_d ref_d] [sout_d] counter_model
.model counter_model d_cosim simulation="ivlng" sim_args=["duftank_counter_cosim.vvp"]

abridge_out [sout_d] [sout] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* Pad load on the slow pin
csout sout 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sout)
tran 20p 1.65u
wrdata counter_cosim_sout.txt v(sout)

* Decode the frame at mid-bit, with 20 % to 80 % of vdd as undefined
* A failed meas keeps the value that it had, so each result is preset out of range.
let bit_period = 31.25e-9
let t_start = -1
meas tran t_start when v(sout)=$&threshold rise=1
if t_start < 0
  echo "error: no start bit on sout"
  quit 1
end

let frame = 0
let bit = 1
while bit <= 9
  let t_sample = t_start + (bit + 0.5) * bit_period
  let level = -1
  meas tran level find v(sout) at=$&t_sample
  if level < -0.5
    echo "error: sout not found at $&t_sample s"
    quit 1
  end
  if level > 1.6 * threshold
    let frame = 2 * frame + 1
  else
    if level < 0.4 * threshold
      let frame = 2 * frame
    else
      echo "error: sout undefined at $&t_sample s"
      quit 1
    end
  end
  let bit = bit + 1
end

let count = floor(frame / 2)
let flag = frame - 2 * count
echo "count = $&count"
echo "flag = $&flag"
.endc

.end
