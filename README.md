# bolsplit

bolsplit is a 2.44 GHz low-noise amplifier for a WLAN receiver on IHP SG13G2. It takes a 50-ohm single-ended antenna input and gives a mixer a balanced output, with no balun and no on-chip inductor. The input transistor Q1 is matched by two bondwires (L0 in series with the input pad, L1 from its emitter pad down to the package ground), and a base-coupled differential (BCD) stage turns its collector current into a balanced pair: the bases of the two cascodes Q2 and Q4 share one node, so the base current that Q2 draws is returned by Q4 multiplied by its own current gain, and Q4's collector current is equal and opposite to Q2's. The circuit uses npn13G2, rppd and cap_cmim only.

```
                                                 vcc
                                                  |
 50 ohm   L0         +---------------- lna_core -------------------+      +-----------+  outp
 source -^^^^^--rfin-+-> bcd_core                                   |-colp->|           |------>
                     |   Q1-Q2 input cascode, Q3-Q4 second cascode |       | ef_buffer |        mixer
                     |   node B = bases of Q2 and Q4, C0 on E4     |-coln->|           |------>
                     |   cascode_mirror (vcasc)                    |       +-----^-----+  outn
                     +----------+----------------^-----------------+             | vtail
                        emitter |                | vbias                         |
                                L1         +-----+-----+                         |
                                |          | ptat_bias |-------------------------+
                             package       +-----------+
                              ground
```

The IP as drawn, with ef_buffer at the top, lna_core in the middle and ptat_bias at the bottom (`make layout`):

![bolsplit, drawn by make layout](doc/bolsplit_layout.png)

## Set-up

| Item | Check |
|---|---|
| ngspice 45 | `ngspice -v` prints ngspice-45 |
| IHP SG13G2 PDK | `$PDK_ROOT/ihp-sg13g2` holds the ngspice models in `libs.tech/ngspice/models` and the compiled devices in `libs.tech/ngspice/osdi` |
| signoff | on PATH, and `signoff help` prints its reference |
| make and the Python venv module | `make --version`, and `python3 -m venv --help`; `.ci/run` installs the Debian packages make and python3-venv where they are missing |
| Python packages | `make setup` makes a virtual environment in `build/venv` and installs `requirements.txt` into it (KLayout's Python module among them). Every Python step of the Makefile runs from it, and the Makefile puts it first on PATH, so that signoff's post scripts and command benches run in it too |

A figure that is not met yet, or a part not built yet, stands as one line of `signoff/pending`: a key such as `bolsplit:spec:iip3` (configuration, check, row) and its reason. Pending items are still run and printed, and a run ends in SIGNOFF OPEN when every failure is on that list. The list holds one row at present, ramp_vce_fast (see Results), so `signoff run signoff/bolsplit.toml` ends in SIGNOFF OPEN, which is not a sign-off.

## Layout

`make layout` draws every block and the top cell, each by its own short KLayout script on the kit's PCells, which share only `layout/kit.py` (PCell loading, labels and the route table). Each script holds its resistors and current-carrying routes in one table of net, current at the fast corner (85 C, 2.75 V), layer, width and cuts, draws from it, and refuses an entry over the kit's current densities. `tests/test_routes.py` holds every entry and every schematic resistor to those limits.

| Cell | Script | Size (um) | Matching |
|---|---|---|---|
| lna_core | `layout/lna_core.py` | 312.4 by 248.5 | Q1, Q3 and the mirror's replica unit in one interleaved array with dummies at its row ends; Q2, RE2 and C2 mirror Q4, RE4 and C4 about the axis, on which node B lies; balance dummies on both outputs |
| ptat_bias | `layout/ptat_bias.py` | 230.0 by 183.5 | side a and side b interleaved about a common centre, the comparator pair in abba order, ratioed resistors from equal segments, dummies at every row end |
| ef_buffer | `layout/ef_buffer.py` | 128.0 by 45.0 | the two followers and their tails mirrored about the axis |
| bolsplit | `layout/bolsplit.py` | 323.9 by 545.3 | the three blocks, 9.6 pF of supply decoupling, and TopMetal2 vcc and gnd straps; colp and coln equal in length, vbias and vtail clear of the RF nodes |

The top cell's script also writes the LEF abstract `build/layout/bolsplit.lef`, with rfin, emitter, outp, outn, vcc and gnd as pins on their own metal and all other metal as obstruction. The pictures are written by `make layout`.

![lna_core, drawn by make layout](doc/lna_core_layout.png)

## Results

Every figure comes from the `signoff run signoff/bolsplit.toml` of one `.ci/run` on a fresh clone of the commit that cleared the core's Metal2 collector strap and the TopVia2 rows of the top cell (18 min 6 s on 8 cores for the whole `.ci/run`). They are on the IP extracted whole from its layout, in the package and into the mixer load described under Ports. Band figures are the worst of 2.40, 2.44 and 2.48 GHz. The worst corner is over typ, slow (-40 C, 2.25 V), slow_hot (85 C, 2.25 V), fast (85 C, 2.75 V), fast_cold (-40 C, 2.75 V) and skew_hot (hbt at wcs against res and cap at bcs, 85 C, 2.25 V). The runs at the other crossings of the specification's ranges are recorded in `doc/notes/crossings.md`.

| Figure | Typical | Worst corner | Limit | Bench | Source |
|---|---|---|---|---|---|
| Differential gain (dB) | 22.0 | 21.2 (skew_hot) | at least 14 | ac | extracted IP |
| Noise figure, 290 K source (dB) | 1.83 | 2.49 (slow_hot) | at most 4.0 (3.0 at typical, stretch) | noise | extracted IP |
| S11 (dB) | -14.2 | -12.2 (fast_cold) | at most -8 | ac | extracted IP |
| Amplitude imbalance (dB) | 0.04 | 0.09 (slow_hot) | at most 1.0 | ac | extracted IP |
| Amplitude imbalance, 30 mismatch samples (dB) | 0.33 worst | 0.44 worst (skew_hot) | at most 1.0 | ac | extracted IP |
| Phase difference (deg) | 178.7 | 177.2 (fast_cold) | 180 plus or minus 10 | ac | extracted IP |
| Phase difference, 30 mismatch samples (deg) | 178.0 worst | 177.4 worst (skew_hot) | 180 plus or minus 10 | ac | extracted IP |
| Supply power at 2.5 V (mW) | 27.2 | | at most 30 | dc | extracted IP |
| Highest VCE of any npn13G2 at 2.75 V (V) | 1.33 | 1.42 (fast_cold) | at most 1.5 | dc | extracted IP |
| Highest VCE at 2.75 V, 30 mismatch samples (V) | 1.35 worst | | at most 1.5 (project row) | dc | extracted IP |
| Q1, Q3 and buffer tail currents (mA) | 3.85, 3.85, 1.00 | | | dc | extracted IP |
| Q1 current spread over 30 mismatch samples, sigma over mean | 2.47 % | | at most 3 % (project row) | dc | extracted IP |
| Output DC offset, outp less outn (mV) | 0.02 | 0.50 (fast) | within 5 (project row) | dc | extracted IP |
| Lowest Rollett K, 0.1 to 20 GHz | 253 | 145 (fast) | at least 1 | sparam | extracted IP |
| Gain of a -40 dBm tone in a transient (dB) | 22.1 | 21.3 (skew_hot) | at least 14 | tran | extracted IP |
| Bias loop phase margin (deg) | 80 | 69 (skew_hot) | at least 45 | loop | extracted IP |
| Cascode mirror loop phase margin (deg) | 97 | 91 (fast_cold) | at least 45 (project row) | mirror_loop | extracted IP |
| Start-up settling after the ramp (us) | 3.0 | 6.3 (slow, 100 ns ramp) | at most 20 | startup | extracted IP |
| Supply current after the ramp (mA) | 10.8 | 7.3 (slow, 10 us ramp) | at least 2 | startup | extracted IP |
| Supply current overshoot during a ramp | 1.11 | 1.13 (fast_cold, 10 us ramp) | at most 1.2 (project row) | startup | extracted IP |
| Highest VCE of any npn13G2 through a 10 us or 1 ms supply ramp at 2.75 V (V) | 1.34 | 1.43 (fast_cold, 10 us ramp) | at most 1.5 (project row) | ramp | extracted IP |
| Highest VCE of any npn13G2 through a 100 ns, 1 us or 3 us supply ramp at 2.75 V (V) | 2.74 | 2.74 (slow, 100 ns ramp) | at most 1.5 (project row), not met | ramp | extracted IP |
| Supply rejection at 2.44 GHz (dB) | 19.3 | 18.5 (slow_hot) | at least 20 (stretch) | psrr | extracted IP |
| IP area, bounding box (um2) | 176,623 | | reported | area | layout |
| IIP3 (dBm) | -4.70 | -7.08 (slow) | at least -12 | model | model, on the extracted IP |
| Model gain less the transistors' (dB) | 0.000035 | 0.000035 (slow) | at most 0.5 | model | model |

The ramp rows read the highest VCE of any npn13G2 from the start of a linear supply ramp at the package pin to 50 us after its end. The bias follows the supply 1 to 2 us late, and on ramps of 7 us and less single devices of the bias cell's stacks carry up to the whole supply while it catches up: 2.74 V on the 100 ns ramp, 2.24 to 2.74 V on the 1 us ramp and 1.59 to 2.08 V on the 3 us ramp. Row ramp_vce_fast is unmet after three recorded attempts and stands on the pending list with that figure. The best attempt, a fast start of the bias with faster base feeds, read 1.498 V on the 100 ns ramp on the schematics but 1.546 V on the 1 us ramp, and was not carried (`doc/notes/supply-ramp-vce.md`). A supply must therefore rise from 0 to 2.75 V in 10 us or more. The supply rejection misses its stretch goal at five of the six corners (18.5 dB at slow_hot), from ground bounce injected through the input's wiring capacitance (`doc/notes/psrr-extracted-core.md`); the row gates nothing. The imbalance under mismatch, 0.33 dB at typ and 0.44 dB at skew_hot at worst, is set by the devices' own mismatch, and the aim of 0.3 dB is not met. The IP's area, 0.177 mm2, is over the aim of 0.1 mm2, since lna_core alone takes 77,631 um2 and ptat_bias 42,205 um2. IIP3 is judged on the behavioural model. Beside it, the long transistor two-tone of the whole amplifier (`make twotone`, recorded in `doc/twotone.md`, 2.432 and 2.448 GHz) reads at the lower product, in dBm:

| Corner | Model | Transistors, -30 dBm a tone | Transistors, -36 dBm a tone |
|---|---|---|---|
| typ | -4.70 | -4.84 | -4.59 |
| slow | -7.08 | -7.51 | -7.09 |
| slow_hot | -3.31 | -4.04 | -3.89 |
| fast | -2.95 | -2.74 | -2.56 |
| fast_cold | -6.57 | -6.58 | -6.18 |
| skew_hot | -2.01 | not run | not run |

The model is the small-signal limit, and it lies within 0.4 dB of the -36 dBm runs except at slow_hot, where it reads 0.6 dB high (`doc/notes/model-against-two-tone.md`). The input 1 dB compression point, from `make compression` (`doc/compression.md`), is -15.9 dBm at typ and -15.2 dBm at slow_hot, run on the IP extracted whole before ptat_bias's array was doubled, which moved Q1's current by 0.1 %. The datasheet, `doc/datasheet.md`, holds every row with its typical and worst figures and the main curves. `signoff/lna_core.toml`, `signoff/ptat_bias.toml` and `signoff/ef_buffer.toml` hold each block's DRC and LVS and a row with that block extracted, and `signoff/bolsplit_drawn.toml` the top cell's DRC, LVS and LEF and its noise figure; each ended in SIGNOFF PASS in that `.ci/run`, where `signoff/bolsplit.toml` ended in SIGNOFF OPEN with ramp_vce_fast its one open row.

## Use

| Command | What it does |
|---|---|
| `make sim CORNER=slow TEMP=85 JOBS=2` | runs every bench at one corner (CORNER defaults to typ, TEMP to the corner's own), JOBS benches at a time on one core each (default 2), each into `build/sim/CORNER/BENCH` (`CORNER_TEMP` with TEMP). Each bench's figures are printed as it ends, then a summary table, and a bench that fails or prints no figure fails the command. One run of `make sim CORNER=typ JOBS=2` with the model bench took 3 min 52 s, the longest bench (tran) 82 s |
| `make test` | draws the IP, runs the pytest cases, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` (18 min 6 s on 8 cores for the whole of one `.ci/run` on a fresh clone) |
| `make layout` | draws lna_core, ptat_bias, ef_buffer and the top cell bolsplit into `build/layout/*.gds`, writes `build/layout/bolsplit.lef` and the pictures `doc/*_layout.png` |
| `make model CORNER=typ` | runs the model bench at one corner into `build/model/CORNER` and prints the model's parameters, its figures and the terms of its IIP3 (Q1, the conversion, the buffer), about 1 CPU-minute |
| `make twotone CORNER=typ JOBS=2` | runs the transistor two-tone at -30 and -36 dBm a tone and records it in `doc/twotone.csv` and `doc/twotone.md`, failures too, about 4 minutes on 2 cores |
| `make compression CORNER=typ JOBS=2` | runs the input 1 dB compression sweep on the IP extracted whole and records it in `doc/compression.csv` and `doc/compression.md`, failures too, about 71 CPU-minutes a corner |
| `make datasheet` | renders `doc/datasheet.md` and its plots from the last `signoff run signoff/bolsplit.toml`, the model and the two-tone record, about 3 minutes |
| `make tables` | sweeps npn13G2 for gm/IC, fT and minimum noise figure against current density, into `doc/npn13g2_tables.md` and `.png` |

Every target makes `build/venv` and installs the Python packages of `requirements.txt` into it on first use.

## Model

`bolsplit/model.py` composes the amplifier from two blocks: the core (source, package, input network with Q1 and the BCD conversion, loaded by the real buffer) and the buffer (ef_buffer driven from two 80-ohm sources at the core's idle level, into the mixer load). Its nonlinear elements are Q1 (the 32 units as one), Q2 and Q4 (the conversion) and the two followers (the buffer). The collector current of each, beyond its small-signal part, is g2 u^2 + g3 u^3 of its own base-emitter voltage u. The coefficients come from a single-tone compression run of each element's transistor at its own bias (8 mV at 200 MHz, a fifth-order fit). The linear responses come from ac runs of each block from its input and from a unit current at each element, at 1 kHz, 8 and 16 MHz, 2.40 to 2.48 GHz and 4.864 to 4.896 GHz, so the second-order currents at the difference tone and near the second harmonic meet the impedances at their own frequencies. The gain, imbalance and noise figure compose the two blocks' responses and noise. The model bench (`benches/model.py`) runs them through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` on the IP extracted whole, and prints iip3_dbm and gain_error_db against the whole amplifier's own ac run. Each block's responses are simulated in its real surroundings, so the composed gain meets the whole amplifier's to the solver's precision, and gain_error_db shows that the composition loses no loading between the blocks.

## Ports

| Pin | Kind | Description |
|---|---|---|
| rfin | RF input | input pad, reached from the 50-ohm source through L0 |
| emitter | RF ground | emitter pad of Q1, down-bonded to the package ground through L1 |
| outp, outn | RF output | balanced output into the mixer input (150 fF and 1 kohm a side). At idle the common mode is 1.19 V at typ (0.86 to 1.50 V over the corners and supplies) and the offset between the two is under 1 mV without mismatch (dc bench, cm_v and offset_mv). Over 30 mismatch samples at typ it has a sigma of 8.02 mV (-15.8 to 18.7 mV), from the dc bench's samples of the row bias_mismatch in the `.ci/run` named under Results |
| vcc | supply | 2.25 to 2.75 V, through one supply bondwire |
| gnd | ground | chip ground, two ground down-bonds |

The datasheet conditions are L0 = 2.9 nH and L1 = 0.75 nH, each with the series resistance of Q = 30 at 2.44 GHz, 100 fF on each pad, a supply bondwire of 1 nH and two ground down-bonds of 0.3 nH. The fixture is `benches/package.spice`. The 1 kohm of the mixer load is AC-coupled there, since the mixer's bases draw no DC from the buffer, and it is noiseless, since its noise belongs to the mixer.

## Blocks

| Block | Ports | File |
|---|---|---|
| bcd_core | rfin emitter colp coln vbias vcasc vcc gnd | `circuit/bcd_core.spice` |
| cascode_mirror | vbias vcasc vcc gnd | `circuit/cascode_mirror.spice` |
| ptat_bias | vbias vtail vcc gnd | `circuit/ptat_bias.spice`, drawn by `layout/ptat_bias.py` |
| ef_buffer | inp inn outp outn vtail vcc gnd | `circuit/ef_buffer.spice`, drawn by `layout/ef_buffer.py` |
| lna_core | rfin emitter colp coln vbias vcc gnd | `circuit/lna_core.spice`, drawn by `layout/lna_core.py` |
| bolsplit | rfin emitter outp outn vcc gnd | `circuit/bolsplit.spice`, drawn by `layout/bolsplit.py` |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| IHP SG13G2 PDK, under `$PDK_ROOT/ihp-sg13g2` | device models (npn13G2, rppd, cap_cmim) |
| signoff | the project's sign-off, with five configurations: `signoff/bolsplit.toml` runs every bench at every corner on the IP extracted whole and holds each figure to the specification; `signoff/bolsplit_drawn.toml` checks the top cell's DRC, LVS and LEF and its noise figure; `signoff/lna_core.toml`, `signoff/ptat_bias.toml` and `signoff/ef_buffer.toml` check each drawn block with a row of its own (gain, start-up, imbalance) on the amplifier with that block extracted. The last line of each is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list. |
| KLayout, Magic and Netgen | the layout scripts (KLayout's Python module, from `requirements.txt`), and signoff's DRC, extraction and LVS |
| Python 3 with the packages of `requirements.txt` | measurements in `bolsplit/`, tests, tables |

ngspice ties any node named gnd to node 0, also inside a subcircuit. The IP's ground pin is called gnd and must stay apart from the package ground, so every run of the project sets `set no_auto_gnd` (the signoff configuration in `[spice] init`). A deck run by hand needs that line in its `.spiceinit`, or the chip ground is tied to the bench's ground.
