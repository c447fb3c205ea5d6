# ptat_bias replica base resistor sized for the wrong width

The replica base resistor xrba scales the 160 kohm base resistor of a core unit by the collector current on rep, 305 uA against 125 uA (32 side-a units, the comparator tail, the half-tail unit of nr, the four vbias sinks and the vtail sink at 7.8 uA each, and side b at 3.9 uA). It was drawn 514.34 um long at 2 um, which gives 66.7 kohm if the kit added 0.006 um to the width. The kit's rppd adds 0.006 um in the subcircuit and again in the model, so R = 260 ohm x l / (w + 0.012 um) plus 35 ohm um / w at each end, and the resistor was 66.5 kohm, which fits 301 uA. It is now 507.17 um, 65.57 kohm.

Every other rppd of the cell lands within 0.1 % of a round value under the same formula (10.24 kohm units, 3.88 and 249 kohm loads, 48.5, 245, 150 and 25.1 kohm, 500 ohm), and the new ones were sized with it. The change moves the base drop that rep copies by under 1 mV.
