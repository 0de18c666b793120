# Crossings of the ranges

The five signed-off corners pair slow devices with the low supply and fast devices with the high supply, with the passives following the devices. Each block's shortest bench was also run once at the crossings that the specification's ranges allow: slow devices at the high supply, fast devices at the low supply, and passives against transistors (resistors and capacitors at bcs with ss devices, and at wcs with ff devices), each at -40 and 85 C. The drawn blocks are simulated as the configuration names them (the merged extraction of pa_out and pa_driver in the amplifier's benches, Magic's netlist in the block benches). The rf path is also run on the overlap bound (the rf bench on the merged extraction with the cards' gate overlap put back, a low bound on P_out and drain efficiency), so every crossing has both the signed-off extraction and the bound.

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
| rf | pa_match and the whole rf path | ss_hv_cold | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 10.548 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_cold | largest terminal voltage of any device over its rating, at full output | 0.80632 |  | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_cold | load power over the output stage supply power, inductor losses included | 51.803 | % | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_cold | P_out over the power available from the 50 ohm source | 14.548 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_cold | DC power while transmitting, both supplies | 28.098 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ss_hv_cold | drain_efficiency_stretch | 51.803 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ss_hv_hot | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 9.5649 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_hot | largest terminal voltage of any device over its rating, at full output | 0.80339 |  | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_hot | load power over the output stage supply power, inductor losses included | 47.012 | % | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_hot | P_out over the power available from the 50 ohm source | 13.565 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_hot | DC power while transmitting, both supplies | 25.333 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ss_hv_hot | drain_efficiency_stretch | 47.012 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ff_lv_cold | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 9.5165 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_cold | largest terminal voltage of any device over its rating, at full output | 0.72891 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_cold | load power over the output stage supply power, inductor losses included | 51.201 | % | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_cold | P_out over the power available from the 50 ohm source | 13.516 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_cold | DC power while transmitting, both supplies | 23.458 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ff_lv_cold | drain_efficiency_stretch | 51.201 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ff_lv_hot | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 8.6833 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_hot | largest terminal voltage of any device over its rating, at full output | 0.7279 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_hot | load power over the output stage supply power, inductor losses included | 47.534 | % | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_hot | P_out over the power available from the 50 ohm source | 12.683 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_hot | DC power while transmitting, both supplies | 21.557 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ff_lv_hot | drain_efficiency_stretch | 47.534 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ss_bcs_cold | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 9.2127 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_cold | largest terminal voltage of any device over its rating, at full output | 0.71687 |  | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_cold | load power over the output stage supply power, inductor losses included | 48.387 | % | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_cold | P_out over the power available from the 50 ohm source | 13.213 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_cold | DC power while transmitting, both supplies | 22.011 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ss_bcs_cold | drain_efficiency_stretch | 48.387 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ss_bcs_hot | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 8.2894 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_hot | largest terminal voltage of any device over its rating, at full output | 0.70774 |  | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_hot | load power over the output stage supply power, inductor losses included | 43.322 | % | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_hot | P_out over the power available from the 50 ohm source | 12.289 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_hot | DC power while transmitting, both supplies | 20.423 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ss_bcs_hot | drain_efficiency_stretch | 43.322 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ff_wcs_cold | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 10.736 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_cold | largest terminal voltage of any device over its rating, at full output | 0.81117 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_cold | load power over the output stage supply power, inductor losses included | 53.811 | % | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_cold | P_out over the power available from the 50 ohm source | 14.736 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_cold | DC power while transmitting, both supplies | 29.5 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ff_wcs_cold | drain_efficiency_stretch | 53.811 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ff_wcs_hot | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 9.7357 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_hot | largest terminal voltage of any device over its rating, at full output | 0.81507 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_hot | load power over the output stage supply power, inductor losses included | 50.227 | % | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_hot | P_out over the power available from the 50 ohm source | 13.736 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_hot | DC power while transmitting, both supplies | 26.144 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ff_wcs_hot | drain_efficiency_stretch | 50.227 | % | met on the schematic (stretch) (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ss_hv_cold | P_out on the extraction with pre_layout=1, a low bound | 10.301 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_hv_cold | drain efficiency on the extraction with pre_layout=1, a low bound | 47.499 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_hv_cold | DC power on the extraction with pre_layout=1, a high bound | 29.426 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ss_hv_hot | P_out on the extraction with pre_layout=1, a low bound | 9.2171 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_hv_hot | drain efficiency on the extraction with pre_layout=1, a low bound | 42.646 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_hv_hot | DC power on the extraction with pre_layout=1, a high bound | 26.23 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ff_lv_cold | P_out on the extraction with pre_layout=1, a low bound | 9.2998 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_lv_cold | drain efficiency on the extraction with pre_layout=1, a low bound | 47.056 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_lv_cold | DC power on the extraction with pre_layout=1, a high bound | 24.786 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ff_lv_hot | P_out on the extraction with pre_layout=1, a low bound | 8.3951 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_lv_hot | drain efficiency on the extraction with pre_layout=1, a low bound | 43.453 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_lv_hot | DC power on the extraction with pre_layout=1, a high bound | 22.61 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ss_bcs_cold | P_out on the extraction with pre_layout=1, a low bound | 8.7346 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_bcs_cold | drain efficiency on the extraction with pre_layout=1, a low bound | 41.716 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_bcs_cold | DC power on the extraction with pre_layout=1, a high bound | 22.552 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ss_bcs_hot | P_out on the extraction with pre_layout=1, a low bound | 7.6995 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_bcs_hot | drain efficiency on the extraction with pre_layout=1, a low bound | 36.889 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_bcs_hot | DC power on the extraction with pre_layout=1, a high bound | 20.738 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ff_wcs_cold | P_out on the extraction with pre_layout=1, a low bound | 10.556 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_wcs_cold | drain efficiency on the extraction with pre_layout=1, a low bound | 50.556 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_wcs_cold | DC power on the extraction with pre_layout=1, a high bound | 31.112 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ff_wcs_hot | P_out on the extraction with pre_layout=1, a low bound | 9.4909 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_wcs_hot | drain efficiency on the extraction with pre_layout=1, a low bound | 47.009 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_wcs_hot | DC power on the extraction with pre_layout=1, a high bound | 27.404 | mW | met on the schematic (binds only at tt) |
| idle | the enabled amplifier, stability | ss_hv_cold | output with the RF input idle and terminated, amplifier enabled | -120.7 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ss_hv_cold | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.023875 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ss_hv_hot | output with the RF input idle and terminated, amplifier enabled | -122.28 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ss_hv_hot | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.01743 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ff_lv_cold | output with the RF input idle and terminated, amplifier enabled | -129.92 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ff_lv_cold | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -7.7068e-05 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ff_lv_hot | output with the RF input idle and terminated, amplifier enabled | -129.98 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ff_lv_hot | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -1.5311e-05 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ss_bcs_cold | output with the RF input idle and terminated, amplifier enabled | -126.82 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ss_bcs_cold | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.00045467 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ss_bcs_hot | output with the RF input idle and terminated, amplifier enabled | -128.94 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ss_bcs_hot | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.0019449 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ff_wcs_cold | output with the RF input idle and terminated, amplifier enabled | -129.21 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ff_wcs_cold | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.00082196 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ff_wcs_hot | output with the RF input idle and terminated, amplifier enabled | -118.72 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ff_wcs_hot | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.017749 | dB | met on the schematic |
| startup | pa_bias and pa_startup | ss_hv_cold | self-biased reference at 90% of its current, from enable and from a supply ramp | 8.7914 | ns | met on the schematic |
| startup | pa_bias and pa_startup | ss_hv_hot | self-biased reference at 90% of its current, from enable and from a supply ramp | 14.973 | ns | met on the schematic |
| startup | pa_bias and pa_startup | ff_lv_cold | self-biased reference at 90% of its current, from enable and from a supply ramp | 10.318 | ns | met on the schematic |
| startup | pa_bias and pa_startup | ff_lv_hot | self-biased reference at 90% of its current, from enable and from a supply ramp | 12.837 | ns | met on the schematic |
| startup | pa_bias and pa_startup | ss_bcs_cold | self-biased reference at 90% of its current, from enable and from a supply ramp | 6.4249 | ns | met on the schematic |
| startup | pa_bias and pa_startup | ss_bcs_hot | self-biased reference at 90% of its current, from enable and from a supply ramp | 11.899 | ns | met on the schematic |
| startup | pa_bias and pa_startup | ff_wcs_cold | self-biased reference at 90% of its current, from enable and from a supply ramp | 6.5467 | ns | met on the schematic |
| startup | pa_bias and pa_startup | ff_wcs_hot | self-biased reference at 90% of its current, from enable and from a supply ramp | 4.7288 | ns | met on the schematic |
| pa_out_dc | pa_out | ss_hv_cold | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 49.538 | mA | met |
| pa_out_dc | pa_out | ss_hv_hot | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 35.954 | mA | met |
| pa_out_dc | pa_out | ff_lv_cold | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 72.035 | mA | met |
| pa_out_dc | pa_out | ff_lv_hot | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 49.941 | mA | met |
| pa_out_dc | pa_out | ss_bcs_cold | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 49.147 | mA | met |
| pa_out_dc | pa_out | ss_bcs_hot | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 35.604 | mA | met |
| pa_out_dc | pa_out | ff_wcs_cold | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 72.671 | mA | met |
| pa_out_dc | pa_out | ff_wcs_hot | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 50.51 | mA | met |
| swing | pa_driver | ss_hv_cold | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.6944 | V | met |
| swing | pa_driver | ss_hv_hot | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.67688 | V | met |
| swing | pa_driver | ff_lv_cold | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.61833 | V | met |
| swing | pa_driver | ff_lv_hot | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.61199 | V | met |
| swing | pa_driver | ss_bcs_cold | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.58616 | V | met |
| swing | pa_driver | ss_bcs_hot | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.57271 | V | met |
| swing | pa_driver | ff_wcs_cold | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.70521 | V | met |
| swing | pa_driver | ff_wcs_hot | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.6969 | V | met |

Each run is `signoff sim CONFIG BENCH --corner CORNER --samples 0`, with its deck and log under build/crossings/, on the work tree of commit ef90b93.
