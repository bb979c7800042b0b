# Duftank

Duftank is a 2.4 GHz complementary cross-coupled LC VCO hard macro in SKY130
(1.8 V devices) for the radio of a duty-cycled sensor chip. It runs from the
radio's LDO (1.71 to 1.89 V, -40 to 85 C) and wakes from power-down to a
settled carrier in well under 500 ns. A one-shot shorts the tail filter
resistor while the tail gate charges, and its falling edge kicks one tank node
through a small MIM, so start-up never rests on an initial condition. A test
mode divides the carrier by 16, counts it over 16 cycles of the 32 MHz
reference and shifts the count and an oscillation flag out on a slow pin.

```
              ibias    en ----------> control: one-shot, kick, bank drive --> kick --> tank_p
                |         band[1:0] ->        | fast        | bank, bank_off
        +-------+--------+                    v             v
        | bias: mirror   | pgate   +-----------------------------------+ tank_p  +---------+
        | diode, Rf,     +-------->| core: PMOS tail, Cf,              +--+----->| buffer  +--> lo_p (50 fF)
        | fast switch,   | vwell   | NMOS and PMOS lvt pairs,          |  | +--->| (AC     +--> lo_n (50 fF)
        | well bias      +-------->| varactors, Cc, Rb, switched bank  +--+-+    | coupled)|
        +----------------+         +-----------------------------------+  |      +----+----+
   vtune ----------------------------> core           tank_n -------------+           | lo_p
   coil 3 nH, Q 10 (outside the core) between tank_p and tank_n                  +----v-----+ clk_div +---------+
                                                                                 | TSPC /16 +-------->| counter |--> sout
                                        +----------+                             +----------+         | (System-|
                          vthr -------->| detector +--------- flag ---------------------------------->| Verilog)|
                          ref --------->| peak, SA |                       ref_gated (ref, en, test) ->|         |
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

RESULTS_TABLE

## Using it

You need these tools on the PATH: `signoff` (the project's sign-off command),
ngspice with XSPICE and d_cosim, Icarus Verilog (`iverilog`, `vvp`), tclsh
with tcllib, and make. The SKY130 PDK must be installed under `PDK_ROOT`.

| Command | What it does |
|---|---|
| `make` | runs the whole circuit (every block as transistors, the counter in d_cosim) at typical |
| `make test` | runs the unit tests, the Icarus and d_cosim tests of the counter, prints `signoff/pending`, then runs `signoff run signoff/duftank.toml` |
| `make cpu` | records the CPU time of every bench at typical |
| `make timestep` | runs the tuning bench at 5 ps and 2.5 ps maximum step and compares them against 0.01 % |

`signoff` is the sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed
stands on the pending list, `signoff/pending`, which CI prints, so an open run
is not a sign-off. The rows that are not met yet, and the parts that are not
built yet (the real-number model, the logic flow, the drawn and extracted
core, the planted faults and the crossing runs), are listed there with their
best figure and corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top `duftank` |
| `tb/` | ngspice benches, the bench harness and the Tcl measurement scripts |
| `rtl/` | the test counter and its d_cosim wrapper |
| `signoff/` | the configuration, the specification's limits and the pending list |
| `tests/` | unit tests of the measurement scripts, the counter's Icarus test and its d_cosim test |
| `doc/` | design review table and design notes |
