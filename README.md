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

RESULTS_TABLE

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
