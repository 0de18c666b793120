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
| rf | pa_match and the whole rf path | ss_hv_cold | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 10.549 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_cold | largest terminal voltage of any device over its rating, at full output | 0.80642 |  | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_cold | load power over the output stage supply power, inductor losses included | 51.806 | % | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_cold | P_out over the power available from the 50 ohm source | 14.549 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_cold | DC power while transmitting, both supplies | 28.109 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ss_hv_cold | drain_efficiency_stretch | 51.806 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ss_hv_hot | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 9.5657 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_hot | largest terminal voltage of any device over its rating, at full output | 0.80435 |  | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_hot | load power over the output stage supply power, inductor losses included | 47 | % | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_hot | P_out over the power available from the 50 ohm source | 13.566 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_hot | DC power while transmitting, both supplies | 25.353 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ss_hv_hot | drain_efficiency_stretch | 47 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ff_lv_cold | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 9.5158 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_cold | largest terminal voltage of any device over its rating, at full output | 0.72844 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_cold | load power over the output stage supply power, inductor losses included | 51.169 | % | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_cold | P_out over the power available from the 50 ohm source | 13.516 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_cold | DC power while transmitting, both supplies | 23.473 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ff_lv_cold | drain_efficiency_stretch | 51.169 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ff_lv_hot | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 8.6832 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_hot | largest terminal voltage of any device over its rating, at full output | 0.72847 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_hot | load power over the output stage supply power, inductor losses included | 47.517 | % | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_hot | P_out over the power available from the 50 ohm source | 12.683 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_hot | DC power while transmitting, both supplies | 21.571 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ff_lv_hot | drain_efficiency_stretch | 47.517 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ss_bcs_cold | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 9.2113 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_cold | largest terminal voltage of any device over its rating, at full output | 0.71689 |  | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_cold | load power over the output stage supply power, inductor losses included | 48.337 | % | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_cold | P_out over the power available from the 50 ohm source | 13.211 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_cold | DC power while transmitting, both supplies | 22.023 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ss_bcs_cold | drain_efficiency_stretch | 48.337 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ss_bcs_hot | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 8.287 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_hot | largest terminal voltage of any device over its rating, at full output | 0.70738 |  | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_hot | load power over the output stage supply power, inductor losses included | 43.28 | % | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_hot | P_out over the power available from the 50 ohm source | 12.287 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_hot | DC power while transmitting, both supplies | 20.433 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ss_bcs_hot | drain_efficiency_stretch | 43.28 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ff_wcs_cold | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 10.739 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_cold | largest terminal voltage of any device over its rating, at full output | 0.8115 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_cold | load power over the output stage supply power, inductor losses included | 53.807 | % | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_cold | P_out over the power available from the 50 ohm source | 14.739 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_cold | DC power while transmitting, both supplies | 29.516 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ff_wcs_cold | drain_efficiency_stretch | 53.807 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ff_wcs_hot | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 9.7395 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_hot | largest terminal voltage of any device over its rating, at full output | 0.81574 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_hot | load power over the output stage supply power, inductor losses included | 50.248 | % | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_hot | P_out over the power available from the 50 ohm source | 13.74 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_hot | DC power while transmitting, both supplies | 26.164 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ff_wcs_hot | drain_efficiency_stretch | 50.248 | % | met on the schematic (stretch) (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ss_hv_cold | P_out on the extraction with pre_layout=1, a low bound | 10.302 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_hv_cold | drain efficiency on the extraction with pre_layout=1, a low bound | 47.502 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_hv_cold | DC power on the extraction with pre_layout=1, a high bound | 29.422 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ss_hv_hot | P_out on the extraction with pre_layout=1, a low bound | 9.217 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_hv_hot | drain efficiency on the extraction with pre_layout=1, a low bound | 42.629 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_hv_hot | DC power on the extraction with pre_layout=1, a high bound | 26.236 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ff_lv_cold | P_out on the extraction with pre_layout=1, a low bound | 9.2982 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_lv_cold | drain efficiency on the extraction with pre_layout=1, a low bound | 47.017 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_lv_cold | DC power on the extraction with pre_layout=1, a high bound | 24.8 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ff_lv_hot | P_out on the extraction with pre_layout=1, a low bound | 8.3934 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_lv_hot | drain efficiency on the extraction with pre_layout=1, a low bound | 43.424 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_lv_hot | DC power on the extraction with pre_layout=1, a high bound | 22.623 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ss_bcs_cold | P_out on the extraction with pre_layout=1, a low bound | 8.726 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_bcs_cold | drain efficiency on the extraction with pre_layout=1, a low bound | 41.628 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_bcs_cold | DC power on the extraction with pre_layout=1, a high bound | 22.534 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ss_bcs_hot | P_out on the extraction with pre_layout=1, a low bound | 7.6913 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_bcs_hot | drain efficiency on the extraction with pre_layout=1, a low bound | 36.818 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ss_bcs_hot | DC power on the extraction with pre_layout=1, a high bound | 20.729 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ff_wcs_cold | P_out on the extraction with pre_layout=1, a low bound | 10.56 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_wcs_cold | drain efficiency on the extraction with pre_layout=1, a low bound | 50.568 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_wcs_cold | DC power on the extraction with pre_layout=1, a high bound | 31.128 | mW | met on the schematic (binds only at tt) |
| overlap_bound | the whole rf path on the overlap bound | ff_wcs_hot | P_out on the extraction with pre_layout=1, a low bound | 9.4953 | dBm | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_wcs_hot | drain efficiency on the extraction with pre_layout=1, a low bound | 47.03 | % | met on the schematic |
| overlap_bound | the whole rf path on the overlap bound | ff_wcs_hot | DC power on the extraction with pre_layout=1, a high bound | 27.421 | mW | met on the schematic (binds only at tt) |
| idle | the enabled amplifier, stability | ss_hv_cold | output with the RF input idle and terminated, amplifier enabled | -120.45 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ss_hv_cold | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.024612 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ss_hv_hot | output with the RF input idle and terminated, amplifier enabled | -122.58 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ss_hv_hot | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.014983 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ff_lv_cold | output with the RF input idle and terminated, amplifier enabled | -129.88 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ff_lv_cold | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -6.954e-05 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ff_lv_hot | output with the RF input idle and terminated, amplifier enabled | -129.82 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ff_lv_hot | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.00015574 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ss_bcs_cold | output with the RF input idle and terminated, amplifier enabled | -126.65 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ss_bcs_cold | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.0013035 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ss_bcs_hot | output with the RF input idle and terminated, amplifier enabled | -128.81 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ss_bcs_hot | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.0022357 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ff_wcs_cold | output with the RF input idle and terminated, amplifier enabled | -129 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ff_wcs_cold | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -3.7444e-05 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ff_wcs_hot | output with the RF input idle and terminated, amplifier enabled | -116.56 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ff_wcs_hot | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.047625 | dB | met on the schematic |
| startup | the core's bias and start-up | ss_hv_cold | self-biased reference at 90% of its current, from enable and from a supply ramp | 4.9778 | ns | met on the schematic |
| startup | the core's bias and start-up | ss_hv_hot | self-biased reference at 90% of its current, from enable and from a supply ramp | 11.47 | ns | met on the schematic |
| startup | the core's bias and start-up | ff_lv_cold | self-biased reference at 90% of its current, from enable and from a supply ramp | 8.0798 | ns | met on the schematic |
| startup | the core's bias and start-up | ff_lv_hot | self-biased reference at 90% of its current, from enable and from a supply ramp | 9.7302 | ns | met on the schematic |
| startup | the core's bias and start-up | ss_bcs_cold | self-biased reference at 90% of its current, from enable and from a supply ramp | 6.0359 | ns | met on the schematic |
| startup | the core's bias and start-up | ss_bcs_hot | self-biased reference at 90% of its current, from enable and from a supply ramp | 10.244 | ns | met on the schematic |
| startup | the core's bias and start-up | ff_wcs_cold | self-biased reference at 90% of its current, from enable and from a supply ramp | 3.3018 | ns | met on the schematic |
| startup | the core's bias and start-up | ff_wcs_hot | self-biased reference at 90% of its current, from enable and from a supply ramp | 3.7265 | ns | met on the schematic |
| pa_out_dc | pa_out | ss_hv_cold | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 49.538 | mA | met |
| pa_out_dc | pa_out | ss_hv_hot | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 35.954 | mA | met |
| pa_out_dc | pa_out | ff_lv_cold | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 72.035 | mA | met |
| pa_out_dc | pa_out | ff_lv_hot | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 49.941 | mA | met |
| pa_out_dc | pa_out | ss_bcs_cold | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 49.147 | mA | met |
| pa_out_dc | pa_out | ss_bcs_hot | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 35.604 | mA | met |
| pa_out_dc | pa_out | ff_wcs_cold | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 72.671 | mA | met |
| pa_out_dc | pa_out | ff_wcs_hot | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 50.51 | mA | met |
| swing | pa_driver | ss_hv_cold | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.68371 | V | met |
| swing | pa_driver | ss_hv_hot | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.6681 | V | met |
| swing | pa_driver | ff_lv_cold | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.60841 | V | met |
| swing | pa_driver | ff_lv_hot | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.60313 | V | met |
| swing | pa_driver | ss_bcs_cold | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.57773 | V | met |
| swing | pa_driver | ss_bcs_hot | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.56681 | V | met |
| swing | pa_driver | ff_wcs_cold | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.6934 | V | met |
| swing | pa_driver | ff_wcs_hot | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.686 | V | met |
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
| pa_core_bias | the assembled core | ff_wcs_hot | output device drain current, core enabled, no RF, mean over the last 100 ns of 1 us | 9.3499 | mA | met |

Each run is `signoff sim CONFIG BENCH --corner CORNER --samples 0`, with its deck and log under build/crossings/, on the work tree of commit ecf849a-dirty.
