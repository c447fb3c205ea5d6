# Collector-emitter voltage of the mirror's shunt transistor

The cascode mirror holds the replica's Q1 collector at one VBE with a shunt transistor whose collector sits on vcasc, about 1.85 V. The dc bench at the typical corner and 2.75 V, with an ideal stand-in for ptat_bias, gave 1.84 V across it, over the 1.5 V limit.

A diode-connected npn13G2 now sits between vcasc and the shunt transistor's collector, which drops its VCE by one VBE to about 1.0 V. The diode itself sees one VBE.
