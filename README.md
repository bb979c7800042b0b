# Duftank

Duftank is a 2.4 GHz complementary cross-coupled LC VCO hard macro in SKY130
(1.8 V devices) for the radio of a duty-cycled sensor chip. It runs from the
radio's LDO (1.71 to 1.89 V, -40 to 85 C) and wakes from power-down to a
settled carrier in well under 500 ns. Once the bias pin's current is seen, a
one-shot timed from a copy of that current shorts the tail filter resistor
while the tail gate charges. A boost leg that mirrors four times the pin
current carries the filter capacitor's charge until an early tap of the
one-shot, and that tap kicks one tank node through a small MIM, so the
oscillation builds up while the tail gate is still held and start-up never
rests on an initial condition. The varactors' well and gate biases sit on
MIM filters held by a 0.14 uA string, so they are quiet at 1 MHz and the
same one-shot charges them. A test
mode divides the carrier by 16, counts it over 16 cycles of the 32 MHz
reference and shifts the count and an oscillation flag out on a slow pin.

```
              ibias -+ en ----------> control: one-shot, kick, bank drive --> kick --> tank_p
                |    +--- ibias ---->         | fast, boost | bank, bank_off
                |         band[1:0] ->        |             |
        +-------+--------+                    v             v
        | bias: mirror   | pgate   +-----------------------------------+ tank_p  +---------+
        | diode, boost,  +-------->| core (drawn): PMOS tail, Cf,      +--+----->| buffer  +--> lo_p (50 fF)
        | Rf, fast sw.,  | vwell,  | NMOS and PMOS lvt pairs,          |  | +--->| (AC     +--> lo_n (50 fF)
        | quiet vwell,   +-vgate-->| varactors, Cc, Rb, switched bank  +--+-+    | coupled)|
        | vgate          |
        +----------------+         +-----------------------------------+  |      +----+----+
   vtune ----------------------------> core           tank_n -------------+           | lo_p
   coil 3 nH, Q 10 (outside the core) between tank_p and tank_n                  +----v-----+ clk_div +---------+
                                                                                 | TSPC /16 +-------->| counter |--> sout
                                        +----------+                             +----------+         | (System-|
                          vthr -------->| detector +--------- flag ---------------------------------->| Verilog)|
                          ref, run ---->| peak, SA |                       ref_gated (ref, en, test) ->|         |
                                        +----------+                                                  +---------+
```

## Pins

| Pin | Kind | Use |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| en | digital in | 1 runs, 0 is power-down |
| test | digital in | 1 runs the divider and the counter |
| band1, band0 | static digital | bank code, a higher code adds capacitance and lowers the frequency |
| vtune | analog in | 0.2 to 1.6 V, a higher voltage lowers the frequency |
| ibias | analog | 100 uA drawn from the pin by the system, zero in power-down |
| vthr | analog in | detector threshold, referred to the tank common mode |
| ref | clock in | 32 MHz reference |
| lo_p, lo_n | out | rail-to-rail carrier, 50 fF of mixer gate on each |
| sout | digital out | slow serial pin: start bit, count[7:0] MSB first, flag |
| tank_p, tank_n | analog | coil terminals |

## Results

The datasheet, `doc/datasheet.rst`, holds the full results, the
phase-noise terms and the main curves. The figures below come from its run
D, `make test` in the clean-clone `.ci/run` at commit "Long wake runs also
hold vgate and vwell against their DC targets and fit their drift"
(2026-12-26, 8 cores): `signoff run` of both configurations,
every bench at tt, ss_cold and ff_hot. The extracted core is Magic's
extraction of the drawn core, with its parallel fingers merged back into
the schematic's devices, and the other blocks run as schematics. The
phase-noise figure is an estimate: Leeson's term plus the FM terms of the
varactor gates, vgate, the varactor well and the tail bias, at both band
edges of the code that covers the band.

| Figure | Limit | Value | Corner | View | Run | Status |
|---|---|---|---|---|---|---|
| tuning: best code's margin beyond the band edges | at least 0 MHz | 15.1 MHz | ss_cold (22.4 tt, 48.3 ff_hot) | extracted core | D | met |
| wake-up from en to 0.1 % frequency and 10 % amplitude, code 2, Vtune 0.9 V | at most 500 ns | 54.0 ns | ff_hot (41.5 tt, 42.4 ss_cold) | extracted core | D | met |
| wake-up over 20 mismatch samples, code 2, Vtune 0.9 V | at most 500 ns | 55.3 ns | tt | extracted core | D | met |
| phase noise at 1 MHz, estimate | at most -110 dBc/Hz | -116.5 dBc/Hz | ss_cold (-116.7 tt, -117.5 ff_hot) | extracted core | D | met |
| test count error | at most 1 count | 0.85 | tt (0.84 ss_cold, 0.19 ff_hot) | extracted core | D | met |
| carrier at typical | 2400 to 2483.5 MHz | 2468.9 MHz | tt | extracted core | D | met |
| oscillation flag on the slow pin | 1 | 1 | every corner | extracted core | D | met |
| power-down current, counter included | at most 2 uA | 1.70 uA | ff_hot | extracted core, routed counter | D | met |
| enabled power, test mode on, counter included | at most 14 mW | 7.83 mW | tt | extracted core, routed counter | D | met |
| model agreement | at most 0.5 % | 0.136 % | ss_cold (0.106 tt, 0.105 ff_hot) | model against extracted core | D | met |
| logic bench failures, reset unknowns | 0, 0 | 0, 0 | no corner | model and counter RTL | D | met |
| counter setup and hold slack, 5 % derate | at least 0 ns | 0.30 ns, 0.11 ns | slow and fast Liberty | routed counter | D | met |
| router violations | 0 | 0 | no corner | routed counter | D | met |
| HD2 at the buffer output (stretch) | at most -35 dBc | -55.2 dBc | ss_cold | extracted core | D | met |
| phase noise at typical (stretch) | at most -116 dBc/Hz | -116.7 dBc/Hz | tt | extracted core | D | met |

The drawn core itself is signed off by `signoff run signoff/duftank_core.toml`
in the same run: zero DRC errors, an LVS match, and its own tuning row on
the extracted core with the coil and its real loads (SIGNOFF PASS in run D).

Rows of the project's own, from the design review, are met at every corner
except one, which stands on the pending list after three recorded attempts:
the FM term of 20 nV/rtHz of LDO noise at 1 MHz, -112.0 dBc/Hz at ss_cold and
-124.1 dBc/Hz at tt (-135.0 dBc/Hz at ff_hot) against -125 dBc/Hz (run D),
because the tail sits at the edge of triode at ss_cold and the supply moves
its current. It is the only failure of run D, whose verdict on
`signoff/duftank.toml` is therefore SIGNOFF OPEN, and the reason why
`signoff run --release`, which allows nothing open, cannot pass yet. The
largest terminal voltage of the varactors, open until this step, is now
1.926 V at ff_hot against 1.95 V. The design notes give the causes.

## Using it

You need these tools on the PATH: `signoff` (the project's sign-off command),
ngspice with XSPICE and d_cosim, Icarus Verilog (`iverilog`, `vvp`), Magic,
OpenROAD, Yosys (with its built-in slang front end), KLayout, tclsh with
tcllib, and make. The SKY130 PDK must be installed under `PDK_ROOT`, and
OpenROAD-flow-scripts with the sky130hd platform under `FLOW_HOME`
(`.ci/run` defaults them to `/opt/pdk` and `/opt/orfs/flow`). `make
datasheet-plots` also needs gnuplot.

| Command | What it does |
|---|---|
| `make` | runs the whole circuit (every block as transistors, the counter in d_cosim) at typical |
| `make layout` | draws the core with the kit's Magic generators into `build/layout/duftank_core.gds` |
| `make extract` | extracts the drawn core and merges its parallel fingers into `build/extracted/duftank_core_merged.spice`, the netlist that every macro bench simulates |
| `make flow` | takes the counter through the stock OpenROAD flow (sky130hd, slow and fast Liberty, 5 % derate) into `build/flow`, and writes its supply currents from OpenSTA for the pd and power benches and a transistor netlist of the routed counter |
| `make test` | runs the unit tests, the d_cosim test of the counter and `signoff run` on `signoff/duftank.toml` and `signoff/duftank_core.toml` side by side, prints `signoff/pending`, and prints each one's output whole when it ends |
| `make release` | runs both configurations with `signoff run --release`, the release bars, which also plant the bank fault that `make test` leaves out for its CPU budget |
| `make logic-test` | runs the counter's logic bench around the real-number model in Icarus alone, failing on any failed case or unknown output |
| `make cpu` | records the CPU time of every bench at typical, one target a bench (`make -j6 cpu` runs them side by side) |
| `make model-fit` | runs the model bench at tt, ss_cold and ff_hot into `build/model-CORNER` |
| `make model-params` | copies each corner's fitted `duftank_params.svh` into `model/params/CORNER` |
| `make model-curves` | writes the model's tuning curve of every code at every corner at a 10 mV step under `build/model-curves` |
| `make model-count` | drives the counter RTL with the model's clk_div across the band and prints the worst count error against f x 500 ns / 16 |
| `make datasheet-plots` | redraws the datasheet's curves from the last `signoff run` of the macro |
| `make crossings` | runs each block's shortest bench, and the tune bench at ss and ff with both supply and temperature ends (passives low at -40 C, high at 85 C), at the crossings of the supply, temperature, process and passive ranges, outside CI (`make -j5 crossings` runs them side by side) |
| `make pinwake` | runs copies of the wake bench with the pin current settling in 20, 40 and 100 ns, stepping 200 ns after en, and as a step, at tt and ss_cold, outside CI; the report is `build/wake_variants/pinwake.txt` |
| `make longwake` | runs the wake bench 1.2 us long at ss_cold and at sf, 1.71 V, -40 C, at a 2.5 ps step (`LONGWAKE_STEP`), and prints the drift of pgate, vgate, vwell and the carrier over the last microsecond, outside CI |
| `make timestep` | reruns the tune and wake benches at half their maximum step and the tune bench at a tenth of its reltol, and compares them with the trapezoidal frequency error removed, outside CI |
| `make layout-png` | redraws `doc/duftank_core_layout.png` from the GDS (needs `$PYTHON_EXE` with the klayout module) |

`signoff` is the sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed
stands on the pending list, `signoff/pending`, which CI prints, so an open run
is not a sign-off. The rows that are not met yet are listed there with their
best figure and corner, with the budgets of the architecture that are missed and the
faults found in the design but not mended yet.

The user's document is the datasheet, `doc/datasheet.rst`: pins, operating
conditions, the enable sequence, the test-mode frame, the results and the
main curves.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top `duftank` |
| `layout/` | the Magic script of the drawn core, the finger merge and the layout plot |
| `tb/` | ngspice benches, the bench harness, the Tcl measurement scripts and the counter's logic bench |
| `rtl/` | the test counter and its d_cosim wrapper |
| `model/` | the real-number model, its fit bench, the fitted parameters of each corner and the long model records |
| `flow/` | the counter's OpenROAD flow script, its configuration and SDC, and the readers of its reports |
| `signoff/` | the configurations of the macro, the drawn core and the crossings, the specification's limits and the pending list |
| `tests/` | unit tests of the measurement, fit and report scripts and the finger merge, the counter's d_cosim test, and the planted faults |
| `doc/` | datasheet and its plot script, design review table and design notes |
