# Crossings of the ranges

The five signed-off corners pair slow devices with the low supply and fast devices with the high supply, with the passives following the devices. Each block's shortest bench was also run once at the crossings that the specification's ranges allow: slow devices at the high supply, fast devices at the low supply, and passives against transistors (resistors and capacitors at bcs with ss devices, and at wcs with ff devices), each at -40 and 85 C. The drawn blocks are simulated as the configuration names them (the merged extraction of the core in the amplifier's benches, Magic's netlist in the block and core benches). The rf path is also run on the overlap bound (the rf bench on the merged extraction with the cards' gate overlap put back, a low bound on P_out and drain efficiency), so every crossing has both the signed-off extraction and the bound.

This file is written by `make crossings` (scripts/crossings.py). It is not part of CI. Every run is listed, failures too. The status column is signoff's own, and a row that the specification sets at one corner only is marked where it does not bind.

| Corner | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_hv_cold | ss | 1.26 | -40 | wcs |
| ss_hv_hot | ss | 1.26 | 85 | wcs |
| ff_lv_cold | ff | 1.14 | -40 | bcs |
| ff_lv_hot | ff | 1.14 | 85 | bcs |
| ss_bcs_cold | ss | 1.14 | -40 | bcs |
| ss_bcs_hot | ss | 1.14 | 85 | bcs |
| ff_wcs_cold | ff | 1.26 | -40 | wcs |
| ff_wcs_hot | ff | 1.26 | 85 | wcs |

## Results

| Bench | Block | Corner | Row | Figure | Unit | Status |
|---|---|---|---|---|---|---|
| rf | pa_match and the whole rf path | ss_hv_cold | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 10.099 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_cold | largest terminal voltage of any device over its rating, at full output | 0.83636 |  | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_cold | load power over the output stage supply power, inductor losses included | 46.716 | % | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_cold | P_out over the power available from the 50 ohm source | 14.099 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_cold | DC power while transmitting, both supplies | 27.981 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ss_hv_cold | drain_efficiency_stretch | 46.716 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ss_hv_cold | second harmonic of the load voltage against its fundamental, 50 ohm load | -38.606 | dBc | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_cold | third harmonic of the load voltage against its fundamental, 50 ohm load | -38.389 | dBc | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_cold | largest terminal voltage of any device over its rating, power level 3 | 0.83636 |  | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_hot | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 9.1737 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_hot | largest terminal voltage of any device over its rating, at full output | 0.8286 |  | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_hot | load power over the output stage supply power, inductor losses included | 43.224 | % | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_hot | P_out over the power available from the 50 ohm source | 13.174 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_hot | DC power while transmitting, both supplies | 25.116 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ss_hv_hot | drain_efficiency_stretch | 43.224 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ss_hv_hot | second harmonic of the load voltage against its fundamental, 50 ohm load | -43.001 | dBc | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_hot | third harmonic of the load voltage against its fundamental, 50 ohm load | -40.231 | dBc | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_hot | largest terminal voltage of any device over its rating, power level 3 | 0.8286 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_cold | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 9.4367 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_cold | largest terminal voltage of any device over its rating, at full output | 0.75619 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_cold | load power over the output stage supply power, inductor losses included | 50.538 | % | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_cold | P_out over the power available from the 50 ohm source | 13.437 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_cold | DC power while transmitting, both supplies | 23.192 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ff_lv_cold | drain_efficiency_stretch | 50.538 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ff_lv_cold | second harmonic of the load voltage against its fundamental, 50 ohm load | -36.795 | dBc | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_cold | third harmonic of the load voltage against its fundamental, 50 ohm load | -42.206 | dBc | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_cold | largest terminal voltage of any device over its rating, power level 3 | 0.75619 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_hot | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 8.5556 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_hot | largest terminal voltage of any device over its rating, at full output | 0.74844 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_hot | load power over the output stage supply power, inductor losses included | 46.655 | % | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_hot | P_out over the power available from the 50 ohm source | 12.556 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_hot | DC power while transmitting, both supplies | 21.221 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ff_lv_hot | drain_efficiency_stretch | 46.655 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ff_lv_hot | second harmonic of the load voltage against its fundamental, 50 ohm load | -39.565 | dBc | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_hot | third harmonic of the load voltage against its fundamental, 50 ohm load | -44.109 | dBc | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_hot | largest terminal voltage of any device over its rating, power level 3 | 0.74844 |  | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_cold | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 9.1304 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_cold | largest terminal voltage of any device over its rating, at full output | 0.75355 |  | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_cold | load power over the output stage supply power, inductor losses included | 46.529 | % | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_cold | P_out over the power available from the 50 ohm source | 13.13 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_cold | DC power while transmitting, both supplies | 21.866 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ss_bcs_cold | drain_efficiency_stretch | 46.529 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ss_bcs_cold | second harmonic of the load voltage against its fundamental, 50 ohm load | -37.802 | dBc | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_cold | third harmonic of the load voltage against its fundamental, 50 ohm load | -43.958 | dBc | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_cold | largest terminal voltage of any device over its rating, power level 3 | 0.75355 |  | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_hot | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 8.1493 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_hot | largest terminal voltage of any device over its rating, at full output | 0.74705 |  | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_hot | load power over the output stage supply power, inductor losses included | 41.673 | % | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_hot | P_out over the power available from the 50 ohm source | 12.149 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_hot | DC power while transmitting, both supplies | 20.08 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ss_bcs_hot | drain_efficiency_stretch | 41.673 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ss_bcs_hot | second harmonic of the load voltage against its fundamental, 50 ohm load | -40.5 | dBc | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_hot | third harmonic of the load voltage against its fundamental, 50 ohm load | -46.833 | dBc | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_hot | largest terminal voltage of any device over its rating, power level 3 | 0.74705 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_cold | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 10.26 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_cold | largest terminal voltage of any device over its rating, at full output | 0.83594 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_cold | load power over the output stage supply power, inductor losses included | 48.86 | % | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_cold | P_out over the power available from the 50 ohm source | 14.26 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_cold | DC power while transmitting, both supplies | 29.273 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ff_wcs_cold | drain_efficiency_stretch | 48.86 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ff_wcs_cold | second harmonic of the load voltage against its fundamental, 50 ohm load | -38.044 | dBc | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_cold | third harmonic of the load voltage against its fundamental, 50 ohm load | -37.369 | dBc | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_cold | largest terminal voltage of any device over its rating, power level 3 | 0.83594 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_hot | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 9.3561 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_hot | largest terminal voltage of any device over its rating, at full output | 0.82682 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_hot | load power over the output stage supply power, inductor losses included | 46.819 | % | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_hot | P_out over the power available from the 50 ohm source | 13.356 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_hot | DC power while transmitting, both supplies | 25.909 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ff_wcs_hot | drain_efficiency_stretch | 46.819 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ff_wcs_hot | second harmonic of the load voltage against its fundamental, 50 ohm load | -44.915 | dBc | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_hot | third harmonic of the load voltage against its fundamental, 50 ohm load | -39.079 | dBc | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_hot | largest terminal voltage of any device over its rating, power level 3 | 0.82682 |  | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_hv_cold | P_out on the extraction with pre_layout=1, a low bound | 9.9548 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_hv_cold | drain efficiency on the extraction with pre_layout=1, a low bound | 43.913 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_hv_cold | DC power on the extraction with pre_layout=1, a high bound | 29.017 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ss_hv_hot | P_out on the extraction with pre_layout=1, a low bound | 8.9324 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_hv_hot | drain efficiency on the extraction with pre_layout=1, a low bound | 40.369 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_hv_hot | DC power on the extraction with pre_layout=1, a high bound | 25.72 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ff_lv_cold | P_out on the extraction with pre_layout=1, a low bound | 9.2211 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_lv_cold | drain efficiency on the extraction with pre_layout=1, a low bound | 46.609 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_lv_cold | DC power on the extraction with pre_layout=1, a high bound | 24.323 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ff_lv_hot | P_out on the extraction with pre_layout=1, a low bound | 8.3256 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_lv_hot | drain efficiency on the extraction with pre_layout=1, a low bound | 43.705 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_lv_hot | DC power on the extraction with pre_layout=1, a high bound | 22.015 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ss_bcs_cold | P_out on the extraction with pre_layout=1, a low bound | 8.6571 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_bcs_cold | drain efficiency on the extraction with pre_layout=1, a low bound | 41.215 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_bcs_cold | DC power on the extraction with pre_layout=1, a high bound | 21.81 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ss_bcs_hot | P_out on the extraction with pre_layout=1, a low bound | 7.642 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_bcs_hot | drain efficiency on the extraction with pre_layout=1, a low bound | 36.931 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_bcs_hot | DC power on the extraction with pre_layout=1, a high bound | 19.926 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ff_wcs_cold | P_out on the extraction with pre_layout=1, a low bound | 10.189 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_wcs_cold | drain efficiency on the extraction with pre_layout=1, a low bound | 46.84 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_wcs_cold | DC power on the extraction with pre_layout=1, a high bound | 30.883 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ff_wcs_hot | P_out on the extraction with pre_layout=1, a low bound | 9.2283 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_wcs_hot | drain efficiency on the extraction with pre_layout=1, a low bound | 44.96 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_wcs_hot | DC power on the extraction with pre_layout=1, a high bound | 27.183 | mW | met on the schematic (binds only at tt) |
| idle | the enabled amplifier, stability | ss_hv_cold | output with the RF input idle and terminated, amplifier enabled | -91.278 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ss_hv_cold | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -4.6649 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ss_hv_hot | output with the RF input idle and terminated, amplifier enabled | -92.213 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ss_hv_hot | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -3.7128 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ff_lv_cold | output with the RF input idle and terminated, amplifier enabled | -120.54 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ff_lv_cold | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.01166 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ff_lv_hot | output with the RF input idle and terminated, amplifier enabled | -125.72 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ff_lv_hot | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.012033 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ss_bcs_cold | output with the RF input idle and terminated, amplifier enabled | -95.311 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ss_bcs_cold | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -3.8703 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ss_bcs_hot | output with the RF input idle and terminated, amplifier enabled | -95.31 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ss_bcs_hot | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -3.0432 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ff_wcs_cold | output with the RF input idle and terminated, amplifier enabled | -105.86 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ff_wcs_cold | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.3485 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ff_wcs_hot | output with the RF input idle and terminated, amplifier enabled | -111.31 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ff_wcs_hot | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.42001 | dB | met on the schematic |
| startup | the core's bias and start-up | ss_hv_cold | self-biased reference at 90% of its current, from enable and from a supply ramp | 4.9035 | ns | met on the schematic |
| startup | the core's bias and start-up | ss_hv_hot | self-biased reference at 90% of its current, from enable and from a supply ramp | 10.973 | ns | met on the schematic |
| startup | the core's bias and start-up | ff_lv_cold | self-biased reference at 90% of its current, from enable and from a supply ramp | 7.9872 | ns | met on the schematic |
| startup | the core's bias and start-up | ff_lv_hot | self-biased reference at 90% of its current, from enable and from a supply ramp | 9.7288 | ns | met on the schematic |
| startup | the core's bias and start-up | ss_bcs_cold | self-biased reference at 90% of its current, from enable and from a supply ramp | 5.9935 | ns | met on the schematic |
| startup | the core's bias and start-up | ss_bcs_hot | self-biased reference at 90% of its current, from enable and from a supply ramp | 10.17 | ns | met on the schematic |
| startup | the core's bias and start-up | ff_wcs_cold | self-biased reference at 90% of its current, from enable and from a supply ramp | 3.2813 | ns | met on the schematic |
| startup | the core's bias and start-up | ff_wcs_hot | self-biased reference at 90% of its current, from enable and from a supply ramp | 3.6991 | ns | met on the schematic |
| pa_out_dc | pa_out | ss_hv_cold | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 49.538 | mA | met |
| pa_out_dc | pa_out | ss_hv_hot | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 35.954 | mA | met |
| pa_out_dc | pa_out | ff_lv_cold | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 72.035 | mA | met |
| pa_out_dc | pa_out | ff_lv_hot | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 49.941 | mA | met |
| pa_out_dc | pa_out | ss_bcs_cold | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 49.147 | mA | met |
| pa_out_dc | pa_out | ss_bcs_hot | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 35.604 | mA | met |
| pa_out_dc | pa_out | ff_wcs_cold | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 72.671 | mA | met |
| pa_out_dc | pa_out | ff_wcs_hot | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 50.51 | mA | met |
| swing | pa_driver | ss_hv_cold | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.66837 | V | met |
| swing | pa_driver | ss_hv_hot | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.65948 | V | met |
| swing | pa_driver | ff_lv_cold | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.62052 | V | met |
| swing | pa_driver | ff_lv_hot | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.62083 | V | met |
| swing | pa_driver | ss_bcs_cold | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.5597 | V | met |
| swing | pa_driver | ss_bcs_hot | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.56397 | V | met |
| swing | pa_driver | ff_wcs_cold | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.70638 | V | met |
| swing | pa_driver | ff_wcs_hot | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.7029 | V | met |
| pa_bias_feed | pa_bias | ss_hv_cold | current into the rep port held at 0.5 V, kick low, after a start-up pull on pb | 91.632 | uA | met |
| pa_bias_feed | pa_bias | ss_hv_hot | current into the rep port held at 0.5 V, kick low, after a start-up pull on pb | 80.548 | uA | met |
| pa_bias_feed | pa_bias | ff_lv_cold | current into the rep port held at 0.5 V, kick low, after a start-up pull on pb | 90.303 | uA | met |
| pa_bias_feed | pa_bias | ff_lv_hot | current into the rep port held at 0.5 V, kick low, after a start-up pull on pb | 76.266 | uA | met |
| pa_bias_feed | pa_bias | ss_bcs_cold | current into the rep port held at 0.5 V, kick low, after a start-up pull on pb | 100.26 | uA | met |
| pa_bias_feed | pa_bias | ss_bcs_hot | current into the rep port held at 0.5 V, kick low, after a start-up pull on pb | 90.988 | uA | met |
| pa_bias_feed | pa_bias | ff_wcs_cold | current into the rep port held at 0.5 V, kick low, after a start-up pull on pb | 72.607 | uA | met |
| pa_bias_feed | pa_bias | ff_wcs_hot | current into the rep port held at 0.5 V, kick low, after a start-up pull on pb | 58.986 | uA | missed |
| pa_startup_clamp | pa_startup | ss_hv_cold | worst of vdd - pb, nb and vgb with bias_on low, each node pulled toward the other rail | 9.55 | mV | met |
| pa_startup_clamp | pa_startup | ss_hv_hot | worst of vdd - pb, nb and vgb with bias_on low, each node pulled toward the other rail | 10.942 | mV | met |
| pa_startup_clamp | pa_startup | ff_lv_cold | worst of vdd - pb, nb and vgb with bias_on low, each node pulled toward the other rail | 8.347 | mV | met |
| pa_startup_clamp | pa_startup | ff_lv_hot | worst of vdd - pb, nb and vgb with bias_on low, each node pulled toward the other rail | 9.285 | mV | met |
| pa_startup_clamp | pa_startup | ss_bcs_cold | worst of vdd - pb, nb and vgb with bias_on low, each node pulled toward the other rail | 12.158 | mV | met |
| pa_startup_clamp | pa_startup | ss_bcs_hot | worst of vdd - pb, nb and vgb with bias_on low, each node pulled toward the other rail | 13.687 | mV | met |
| pa_startup_clamp | pa_startup | ff_wcs_cold | worst of vdd - pb, nb and vgb with bias_on low, each node pulled toward the other rail | 6.711 | mV | met |
| pa_startup_clamp | pa_startup | ff_wcs_hot | worst of vdd - pb, nb and vgb with bias_on low, each node pulled toward the other rail | 7.578 | mV | met |
| pa_core_bias | the assembled core | ss_hv_cold | output device drain current, core enabled, no RF, mean over the last 100 ns of 1 us | 14.063 | mA | met |
| pa_core_bias | the assembled core | ss_hv_hot | output device drain current, core enabled, no RF, mean over the last 100 ns of 1 us | 12.359 | mA | met |
| pa_core_bias | the assembled core | ff_lv_cold | output device drain current, core enabled, no RF, mean over the last 100 ns of 1 us | 13.923 | mA | met |
| pa_core_bias | the assembled core | ff_lv_hot | output device drain current, core enabled, no RF, mean over the last 100 ns of 1 us | 11.885 | mA | met |
| pa_core_bias | the assembled core | ss_bcs_cold | output device drain current, core enabled, no RF, mean over the last 100 ns of 1 us | 14.471 | mA | met |
| pa_core_bias | the assembled core | ss_bcs_hot | output device drain current, core enabled, no RF, mean over the last 100 ns of 1 us | 12.941 | mA | met |
| pa_core_bias | the assembled core | ff_wcs_cold | output device drain current, core enabled, no RF, mean over the last 100 ns of 1 us | 11.461 | mA | met |
| pa_core_bias | the assembled core | ff_wcs_hot | output device drain current, core enabled, no RF, mean over the last 100 ns of 1 us | 9.3498 | mA | met |

Each run is `signoff sim CONFIG BENCH --corner CORNER --samples 0`, with its deck and log under build/crossings/, on the work tree of commit f77e040.
