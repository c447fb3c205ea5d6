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

## Results at the typical corner

Figures from the schematic with estimated wire loads, in the package and into the mixer load described under Ports. Every figure but IIP3 comes from one run of `signoff run signoff/bolsplit.toml` (benches named in the last column), on the netlists as they are committed. Band figures are the worst of 2.40, 2.44 and 2.48 GHz. The worst corner is over typ, slow (-40 C, 2.25 V), slow_hot (85 C, 2.25 V), fast (85 C, 2.75 V) and fast_cold (-40 C, 2.75 V).

| Figure | Typical | Worst corner | Limit | Bench |
|---|---|---|---|---|
| Differential gain (dB) | 20.8 | 20.2 (slow_hot) | at least 14 | ac |
| Noise figure, 290 K source (dB) | 2.40 | 3.33 (slow_hot) | at most 4.0 (3.0 at typical, stretch) | noise |
| S11 (dB) | -15.6 | -12.7 (slow) | at most -8 | ac |
| Amplitude imbalance (dB) | 0.03 | 0.13 (slow_hot) | at most 1.0 | ac |
| Amplitude imbalance, 30 mismatch samples (dB) | 0.47 worst | | at most 1.0 | ac |
| Phase difference (deg) | 177.7 | 176.7 (fast_cold) | 180 plus or minus 10 | ac |
| Phase difference, 30 mismatch samples (deg) | 176.9 worst | | 180 plus or minus 10 | ac |
| Supply power at 2.5 V (mW) | 25.1 | | at most 30 | dc |
| Highest VCE of any npn13G2 at 2.75 V (V) | 1.26 | 1.37 (fast_cold) | at most 1.5 | dc |
| Q1, Q3 and buffer tail currents (mA) | 3.89, 3.22, 1.00 | | | dc |
| Lowest Rollett K, 0.1 to 20 GHz | 1500 | 1030 (fast) | at least 1 | sparam |
| Gain of a -40 dBm tone in a transient (dB) | 20.9 | 20.3 (slow_hot) | at least 14 | tran |
| Bias loop phase margin (deg) | 88 | 59 (fast_cold) | at least 45 | loop |
| Cascode mirror loop phase margin (deg) | 76 | 71 (fast_cold) | at least 45 (project row) | mirror_loop |
| Start-up settling after the ramp (us) | 1.8 | 4.6 (slow_hot, 100 ns ramp) | at most 20 | startup |
| Supply rejection at 2.44 GHz (dB) | 24.8 | 23.8 (slow_hot) | at least 20 (stretch) | psrr |
| IIP3 (dBm) | -4.0 | -6.5 (slow, the only other corner run) | at least -12, from the model | two-tone run by hand, see below |

The start-up bench stops in two of its fifteen runs (the 1 ms ramp at slow_hot and fast), which the pending list records. IIP3 is judged on the behavioural model, which is not built yet. The figures in the last row come from one transistor two-tone of the whole amplifier (`signoff sim tools/twotone.toml twotone --corner CORNER --samples 0`, 2.432 and 2.448 GHz at -30 dBm a tone), recorded in `doc/notes/two-tone-first-run.md`.

## Use

| Command | What it does |
|---|---|
| `make sim CORNER=slow TEMP=85` | runs every bench at one corner (CORNER defaults to typ, TEMP to the corner's own) and prints a table of figures |
| `make test` | runs the pytest cases, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make tables` | sweeps npn13G2 for gm/IC, fT and minimum noise figure against current density, into `doc/npn13g2_tables.md` and `.png` |

Both `make sim` and `make test` install the Python packages of `requirements.txt` on first use, into the `python3` that signoff's post scripts also run.

## Ports

| Pin | Kind | Description |
|---|---|---|
| rfin | RF input | input pad, reached from the 50-ohm source through L0 |
| emitter | RF ground | emitter pad of Q1, down-bonded to the package ground through L1 |
| outp, outn | RF output | balanced output into the mixer input (150 fF and 1 kohm a side), DC about 1.45 V below vcc |
| vcc | supply | 2.25 to 2.75 V, through one supply bondwire |
| gnd | ground | chip ground, two ground down-bonds |

The datasheet conditions are L0 = 2.3 nH and L1 = 0.75 nH, each with the series resistance of Q = 30 at 2.44 GHz, 100 fF on each pad, a supply bondwire of 1 nH and two ground down-bonds of 0.3 nH. The fixture is `benches/package.spice`. The 1 kohm of the mixer load is AC-coupled there, since the mixer's bases draw no DC from the buffer, and it is noiseless, since its noise belongs to the mixer.

## Blocks

| Block | Ports | File |
|---|---|---|
| bcd_core | rfin emitter colp coln vbias vcasc vcc gnd | `circuit/bcd_core.spice` |
| cascode_mirror | vbias vcasc vcc gnd | `circuit/cascode_mirror.spice` |
| ptat_bias | vbias vtail vcc gnd | `circuit/ptat_bias.spice` |
| ef_buffer | inp inn outp outn vtail vcc gnd | `circuit/ef_buffer.spice` |
| lna_core | rfin emitter colp coln vbias vcc gnd | `circuit/lna_core.spice` |
| bolsplit | rfin emitter outp outn vcc gnd | `circuit/bolsplit.spice` |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| IHP SG13G2 PDK, under `$PDK_ROOT/ihp-sg13g2` | device models (npn13G2, rppd, cap_cmim) |
| signoff | the project's sign-off: `signoff run signoff/bolsplit.toml` runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list. |
| Python 3 with the packages of `requirements.txt` | measurements in `bolsplit/`, tests, tables |

ngspice ties any node named gnd to node 0, also inside a subcircuit. The IP's ground pin is called gnd and must stay apart from the package ground, so every run of the project sets `set no_auto_gnd` (the signoff configuration in `[spice] init`). A deck run by hand needs that line in its `.spiceinit`, or the chip ground is tied to the bench's ground.
