Design review
=============

The plan of bolsplit was reviewed before design work by reviewers who had no part in it, in two rounds, and later by a second reading of the plan and the specification. Once the specification stood, the drawn core was read as at a layout review, with short runs on its extracted netlist. Each finding below gives the case that failed, its severity, the fix that the design carries and the test or run that covers it. "Not yet run" marks a test that belongs to a part that is not built yet. The pending list (``signoff/pending``) holds the same items until they run.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Q2 and Q4 made slow by area, Q1 and Q3 built of few instances: the 10 % area sigma of each npn13G2 gives 0.7 to 3 dB of imbalance in the worst of 30 samples.
     - serious
     - The current gains of Q2 and Q4 are set by matched MIMs returned to the foot of matched emitter resistors, so transistor area drops out. Q1 and Q3 are 32 and 26 repeated unit instances at equal current density.
     - ``signoff run``, rows imbalance_mismatch and phase_mismatch (30 fixed-seed samples of the ac bench).
   * - 2
     - Large Q2 and Q4 put about 450 fF of collector-base capacitance on node B, against 380 fF of Q4's base charge. About 1 dB of imbalance is left after Cbal.
     - serious
     - Q2 and Q4 are single Nx=10 devices. Node B carries no capacitor, and its stray capacitance is absorbed in C4. Cbal trims what is left.
     - ac bench, imbalance and phase at both band edges and the centre, every corner.
   * - 3
     - A degenerated buffer tail on a bare VBE line carries a fifth of its current, and a plain base feed moves IC1 by 0.6 to 1.4 times over the current gain range.
     - serious
     - Two base lines (vbias, vtail), each driven by a follower, with base resistors scaled inversely to the current and a replica on each line that carries the same drop. R_B is tracked by a scaled copy in the cascode mirror.
     - dc bench at every corner, figures ic_q1_ma, ic_q3_ma and ic_tail_ma.
   * - 4
     - A noiseless port source reads F - 1 as the noise figure, a signed imbalance passes a 1 dB limit at -1.5 dB, and a phase taken as a difference of phases wraps.
     - serious
     - Plain sources with a 50-ohm resistor held at 290 K in ac, noise and tran, ports only in sparam. Imbalance is printed as a magnitude, phase as 180 + ph(-vp/vn).
     - Known-answer decks in ``tests/cases`` run by ``tests/test_measure_decks.py``: a 6 dB pad reads 6.0 dB at 27 C and 85 C, 1.5 dB of imbalance either way reads 1.5, pairs at 175 and 185 degrees read 175 and 185.
   * - 5
     - With Q1 at an effective transit frequency of 15 to 30 GHz the input cannot resonate within the bondwires that a package gives, and S11 reaches -4.4 dB.
     - serious
     - Q1's effective transit frequency is set by its MIM C1, returned to the foot of RE1, with the DC block counted in the resonance. The transistor's own charge and its collector-base (Miller) capacitance add about 1.4 pF of input capacitance, so C1 was 1.1 pF rather than the plan's 1.9 pF on the schematic. On the drawn core, whose wiring adds to the input capacitance, C1 is 0.39 pF and L0 is 2.9 nH (row S13).
     - ac bench, s11_db at every corner, with L0 and L1 stated in the README.
   * - 6
     - With the kit's VBE slope a PTAT drop over-compensates, and VCE of Q2 reaches 1.52 V at 2.75 V and -40 C.
     - serious
     - The cascode base sits at two VBE above ground, held by the mirror's shunt regulator, so Q1 keeps about one VBE and Q2 and Q4 take the supply range.
     - dc bench, row vce at 2.75 V at every corner. The slow_hot corner (2.25 V, 85 C) gives the lower end of each window.
   * - 7
     - On the 1 ms ramp the cell settles before the ramp ends, and a settling time taken from the end of the ramp goes negative.
     - serious
     - settle_us is the last exit from the band of 2 % around the current 50 us after the ramp, less the end of the ramp, and zero when the current never leaves it.
     - ``tests/test_startup.py``: settles during the ramp reads 0, starts 25 us late reads 25, stuck reads under 2 mA, a truncated waveform fails.
   * - 8
     - C0 placed on node B only steals Q2's base current, and Q4's base impedance stays near 10 kohm.
     - serious
     - C0 (10 pF) shunts node E4 to ground. Node B carries no capacitor.
     - ac bench, imbalance and phase at every corner.
   * - 9
     - The conversion at node B holds VBE2 + VBE4 constant, a third-order term that the IIP3 budget did not carry.
     - serious
     - The conversion is a term of the IIP3 budget. Emitter resistors with the MIMs at their foot.
     - The model's row iip3 at every corner (``signoff run``, model bench), whose terms print Q1, the conversion and the buffer apart (``make model``), and the transistor two-tone at the five corners (``make twotone``, ``doc/twotone.md``): -6.98 dBm from the model and -7.47 dBm from the transistors at slow, the worst corner.
   * - 10
     - Q2's collector noise reaches the negative output at unity gain through node B, about 0.26 of F - 1 at slow_hot.
     - minor
     - RE on Q2 and Q4 suppresses the collector noise of both.
     - noise bench at every corner.
   * - 11
     - C0 of 10 pF adds 5.6 to 7 degrees of phase through the steal when the current gain is set across base and emitter.
     - minor
     - With the MIMs at the foot of RE, C0's reactance reaches the outputs only through the stray on node B.
     - ac bench, phase_deg at every corner.
   * - 12
     - At the 16 MHz difference tone only R_B holds node B, so Q1's second-order current flows in Q2 alone and the emitter resistors do not linearise the conversion.
     - serious
     - The conversion is budgeted at its two-tone value.
     - The transistor two-tone at slow (-40 C) of finding 9.
   * - 13
     - Q1's own term at -40 C and the two-tone conversion bring the total IIP3 to -12.2 to -12.8 dBm, and the stated remedy takes typical power to 30 to 32 mW.
     - serious
     - A design point that closes IIP3 and power together (L1 of 0.75 nH, RE1 of 2 ohm, about 4 mA in Q1, 3.3 mA in Q3, 1 mA a side in the buffer).
     - The transistor two-tone at slow (-40 C), and row power (dc bench, typical, 2.5 V).
   * - 14
     - A model fitted on single tones sees the second-order products at DC, where the DC block is open, and reads the conversion 3.4 dB optimistic.
     - serious
     - The model carries an explicit second-order path. Each element's second-order current is terminated by the ac responses at 16 MHz and 4.864 GHz, and only the coefficients come from the single-tone compression runs.
     - Run. ``tests/test_model.py`` holds the second-order path against the difference its known terminations give. The model bench at every corner of ``signoff run``, beside the transistor two-tone of ``make twotone`` at the five corners (``doc/twotone.md``), agrees within 0.3 dB of the -36 dBm runs except at slow_hot (0.9 dB, ``doc/notes/model-against-two-tone.md``). Terminated at DC instead, the model reads 0.15 to 0.47 dB higher.
   * - 15
     - The thermal noise of the base and emitter resistance of Q2 and Q4 acts like RE and was left out of the noise budget.
     - minor
     - Q2 and Q4 at Nx=10, the term carried in the budget.
     - noise bench at every corner.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A small common-mode oscillation at 6 GHz is rejected by the one-bin DFT of the tran bench, and no other bench can show it.
     - serious
     - The tone measurement takes the peak-to-peak swing of outp, outn and vcc against gnd late in the quiet interval and prints no gain when any exceeds 1 mV.
     - Row quiet (tran.quiet_pp_mv) of the project's configuration at every corner, and ``tests/test_tone.py`` with a 6 GHz ripple on each pin.
   * - S2
     - Mismatch of the bias current lowers the collector drop, and a current 15 % low puts Q2 above 1.5 V at 2.75 V and -40 C. Mismatch runs judged only balance.
     - serious
     - The PTAT pair and the vbias replica are 32 unit instances each, the replica at a sixteenth of the core's density with a PTAT offset resistor that restores VT·ln(16). The full run gave a sigma of 2.6 % of the Q1 current over 30 samples.
     - Rows vce_mismatch (dc bench at 2.75 V over 30 samples) and bias_mismatch (sigma over mean of ic_q1_ma) of the project's configuration.
   * - S3
     - The outputs taken against package ground include the drop of Q1's signal current on the ground bonds, and read about 4 degrees high.
     - serious
     - vp and vn are the voltages from outp and outn to the IP's gnd pin, and the mixer load returns to that pin.
     - ``benches/ac_measure.inc``, and the known-answer decks whose ground pin moves.
   * - S4
     - On the 1 ms supply ramp ptat_bias loses headroom between 1.8 and 2.2 V of supply and regulates upwards: a core unit reaches 636 uA, four times its final value, and ngspice stops at the fast and slow_hot corners.
     - serious
     - ptat_bias fails low when its headroom runs out (see the design note on the low-supply overshoot).
     - Rows startup and startup_current on all three ramps at every corner, and the project row overshoot (peak supply current over its final value during each ramp).
   * - S5
     - The outputs sit 54 mV apart at idle, because Q1 carries 3.89 mA and Q3 3.22 mA into equal loads. The mixer takes it as an offset of its RF pair.
     - serious
     - Q3 is 32 units like Q1, C4 equals C2, and Q3's emitter units add back the DC drop of L1 under Q1.
     - dc bench, offset_mv and cm_v, and the project row offset (within 5 mV) at every corner.
   * - S6
     - At the crossing of hbt at wcs against res and cap at bcs (2.25 V, 85 C) the balance leans on a MIM against Q2's collector-base capacitance, and one of 30 mismatch samples reads 1.008 dB.
     - serious
     - The correction is four npn13G2 dummies whose collector-base junctions, from colp to node B, track the error in kind and bias. Q3's base is held at AC ground.
     - Corner skew_hot of the project's configuration, rows imbalance_skew and phase_skew over 30 samples.
   * - S7
     - One mismatch sample at the same crossing finds no operating point, and its fallback transient stops after 9 CPU-minutes.
     - serious
     - The solution exists (a ramp transient and two other solver settings agree within a microvolt), so the solver lost it. The redesigned core converges in every sample, and every run carries a teraohm shunt on each node, which took the operating point of 75 mismatch draws at six corners to at most 8 s.
     - Rows imbalance_skew and phase_skew keep the sample. Design note on the mismatch sample's operating point.
   * - S8
     - VCE is highest at the crossing of hbt at bcs against res and cap at wcs, 2.75 V and -40 C, above the worst locked corner.
     - minor
     - Recorded, no change needed while the figure stays under 1.5 V.
     - One run of the dc bench's 30 samples there, in the design note on the crossings.
   * - S9
     - The VCE and group-current measurement and the Tian phase margin have no known-answer tests.
     - serious
     - The phase margin arithmetic is in ``bolsplit/tian.py``. Groups can be taken by collector net, which holds on the extracted core too.
     - ``tests/test_dcop.py`` and ``tests/test_tian.py``: known answers, worst first and last, missing and garbled inputs.
   * - S10
     - The loop benches copy the circuit: wrong loads on vbias, a fixed current on node B and an ideal bias in place of ptat_bias.
     - serious
     - Both benches break their loop inside the netlist of the whole amplifier that signoff hands over, after a supply ramp. On the extracted core the mirror loop then read 11 deg at fast_cold, which a 0.3 pF capacitor across the mirror's R_B copy cured.
     - Rows bias_loop and mirror_loop at every corner, on the extracted core.
   * - S11
     - Some rppd were sized for w + 0.006 um where the kit draws w + 0.012 um, and several sized devices have no reason beside them.
     - minor
     - Resized so that each comment is true, and reasons added.
     - Read of the netlists; the dc bench's currents.
   * - S12
     - Rollett K is computed by a hand-written formula, and se2gmm has changed between scikit-rf versions.
     - minor
     - K is scikit-rf's own stability figure of the mixed-mode network, and the package versions are pinned.
     - ``tests/test_rollett.py``, row stability.
   * - S13
     - The extracted core moved the noise figure from 2.40 to 2.82 dB and made the input reflection exceed one near 12.6 GHz (K below zero).
     - serious
     - C1 of 0.39 pF and L0 of 2.9 nH, retuned on the extracted netlist, and Q3's base at AC ground.
     - Rows nf, s11 and stability on the extracted core at every corner.

Review of the drawn core
------------------------

The drawn core was read as at a layout review, with short runs on its extracted netlist. These rows keep that review's own numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - At fast (85 C, 2.75 V) Q2 and Q4 carry 5.07 mA and RCM 10.1 mA through 1 um of Metal1, a collector rail tapped once, 4-cut vias and 0.7 to 2 um of Metal3, and the loads and RCM run at 1.25 to 1.3 mA per um of rppd: 1.6 to 5.8 times the kit's current-density limits.
     - serious
     - Each layout script holds its routes and resistors in one table (net, current at fast, layer, width, cuts) and draws from it. Collector rails strapped through 38 cuts, emitter strips through 60, 16 to 48 cuts a level elsewhere, vl on Metal3 4.4 um high, vcc on TopMetal1, loads 6.5 um and RCM 12 um wide, sized on their contact bars as well as their width.
     - ``tests/test_routes.py``: every entry of the four drawn blocks within the limits, every rppd of each block's schematic in its table at its drawn width, and known answers for the limits. Every row on the IP extracted whole.
   * - 17
     - Q1's units return through one Metal3 track a row: about 1.7 ohm in common against 2 ohm of RE1, a 16 % spread of unit currents and an estimated 4 mV of output offset against Q3's return.
     - serious
     - Q1 and Q3 return on alternate sides row by row, so each gap between rows holds one net under a TopMetal1 bar 12 um wide, and the bars join a bus on each side. The script's own network estimate gives 18.8 and 17.2 mohm in common and 0.22 mV between feet at 0.12 mA a unit (design note on the layout of lna_core).
     - Row offset at every corner (0.11 mV at typ). The dc bench's 30 mismatch samples at typ on the IP extracted whole: offset_mv has a sigma of 8.02 mV and spans -15.8 to 18.7 mV, mostly Q1 against Q3 and the two followers by a hand estimate (design note on the output offset).
   * - 18
     - colp carried 13.8 fF of wiring and coln 4.0 fF, and colp reached node B through 5.2 fF of wiring against 0.2 fF from coln, so the balance leaned on wiring.
     - serious
     - The balance dummies' collector rails are joined on Metal1 clear of their emitter strips, four Nx=8 dummies on coln alone match colp's collector-substrate junction, and a Metal2 trim matches the wiring: 30.1 fF on colp against 30.2 fF on coln. The junction dummies were kept, since a MIM tracked the cap corner instead of the error and spread 0.42 dB over the corners where 24 dummy fingers spread 0.16 dB. 32 fingers were sized on the extracted IP (design note on the balance).
     - Rows imbalance, imbalance_mismatch and imbalance_skew on the IP extracted whole.
   * - 19
     - At slow_hot (2.25 V, 85 C) VCB at idle is -0.056 V on Q1 and Q3 and -0.090 V on Q2, Q4 and the dummies, and compression at low supply was not measured.
     - serious
     - RCM from 35 to 20 ohm, the buffer's dropping resistor from 255 to 197 ohm and the mirror's copy of the RE drop from 1.23 to 1.63 kohm: VCB -0.016 V on Q1 and Q3 and +0.007 V on Q2 and Q4 at slow_hot, with the buffer tails at 1.43 V of VCE at 2.75 V and -40 C binding the VCE row (design note on headroom at 2.25 V).
     - The dc bench prints vcb_min_v at every corner. ``make compression`` at typ and slow_hot, recorded in ``doc/compression.md``: -15.9 and -15.2 dBm, set by Q1's transconductance rather than headroom (design note on compression at low supply).
   * - 20
     - The buffer-tail fault says each follower runs at a quarter of its 1 mA, and an operating point with the patch reads 0.371 mA.
     - minor
     - The patch says 0.37 mA at the typical corner. Since the buffer is drawn, the patch narrows the resistor in the schematic and in the layout's route table alike, so that the IP extracted whole still matches it.
     - Read of the patch, and dc and model runs on the IP extracted whole with it applied: ic_tail_ma 0.373 mA at typ and 0.481 mA at fast, IIP3 -11.6 dBm at typ and -14.4 dBm at slow, which the row iip3 catches.
   * - 21
     - ``make test`` installs the requirements into the system ``python3``, which a distribution's own Python refuses with "externally-managed-environment".
     - minor
     - The Makefile makes a virtual environment under ``build/venv`` and runs every Python step from it, and puts it first on PATH for signoff's post scripts and command benches.
     - ``.ci/run`` on a clean clone with an empty HOME and ``/usr/bin/python3`` (the distribution's 3.13) first on PATH.
   * - 22
     - VCE was read at the operating point alone. After a 100 ns supply ramp stacked devices carry 2.74 V for about 1 us.
     - serious
     - A diode clamp on n1 holds the 10 us ramp. Faster ramps stay pending.
     - Rows ramp_vce and ramp_vce_fast.
