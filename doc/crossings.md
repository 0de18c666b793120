# Crossings of the ranges

The five signed-off corners pair slow devices with the low supply and fast devices with the high supply, with the passives following the devices. Each block's shortest bench was also run once at the crossings that the specification's ranges allow: slow devices at the high supply, fast devices at the low supply, and passives against transistors (resistors and capacitors at bcs with ss devices, and at wcs with ff devices), each at -40 and 85 C. The drawn blocks are simulated as the configuration names them (the merged extraction of pa_out and pa_driver in the amplifier's benches, Magic's netlist in the block benches).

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
| rf | pa_match and the whole rf path | ss_hv_cold | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 10.34 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_cold | largest terminal voltage of any device over its rating, at full output | 0.77347 |  | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_cold | load power over the output stage supply power, inductor losses included | 49.172 | % | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_cold | P_out over the power available from the 50 ohm source | 14.34 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_cold | DC power while transmitting, both supplies | 33.816 | mW | missed on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ss_hv_cold | drain_efficiency_stretch | 49.172 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ss_hv_hot | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 9.1402 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_hot | largest terminal voltage of any device over its rating, at full output | 0.7662 |  | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_hot | load power over the output stage supply power, inductor losses included | 43.439 | % | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_hot | P_out over the power available from the 50 ohm source | 13.14 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ss_hv_hot | DC power while transmitting, both supplies | 30.299 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ss_hv_hot | drain_efficiency_stretch | 43.439 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ff_lv_cold | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 9.3044 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_cold | largest terminal voltage of any device over its rating, at full output | 0.69904 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_cold | load power over the output stage supply power, inductor losses included | 49.065 | % | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_cold | P_out over the power available from the 50 ohm source | 13.304 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_cold | DC power while transmitting, both supplies | 27.793 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ff_lv_cold | drain_efficiency_stretch | 49.065 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ff_lv_hot | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 8.2991 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_hot | largest terminal voltage of any device over its rating, at full output | 0.69391 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_hot | load power over the output stage supply power, inductor losses included | 44.459 | % | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_hot | P_out over the power available from the 50 ohm source | 12.299 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ff_lv_hot | DC power while transmitting, both supplies | 25.455 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ff_lv_hot | drain_efficiency_stretch | 44.459 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ss_bcs_cold | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 8.7718 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_cold | largest terminal voltage of any device over its rating, at full output | 0.68154 |  | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_cold | load power over the output stage supply power, inductor losses included | 44.004 | % | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_cold | P_out over the power available from the 50 ohm source | 12.772 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_cold | DC power while transmitting, both supplies | 25.761 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ss_bcs_cold | drain_efficiency_stretch | 44.004 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ss_bcs_hot | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 7.586 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_hot | largest terminal voltage of any device over its rating, at full output | 0.67757 |  | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_hot | load power over the output stage supply power, inductor losses included | 37.192 | % | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_hot | P_out over the power available from the 50 ohm source | 11.586 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ss_bcs_hot | DC power while transmitting, both supplies | 23.907 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ss_bcs_hot | drain_efficiency_stretch | 37.192 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ff_wcs_cold | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 10.56 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_cold | largest terminal voltage of any device over its rating, at full output | 0.77388 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_cold | load power over the output stage supply power, inductor losses included | 51.932 | % | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_cold | P_out over the power available from the 50 ohm source | 14.56 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_cold | DC power while transmitting, both supplies | 34.606 | mW | missed on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ff_wcs_cold | drain_efficiency_stretch | 51.932 | % | met on the schematic (stretch) (binds only at tt) |
| rf | pa_match and the whole rf path | ff_wcs_hot | P_out at 2.44 GHz into 50 ohm, source available power -4 dBm | 9.3884 | dBm | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_hot | largest terminal voltage of any device over its rating, at full output | 0.76986 |  | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_hot | load power over the output stage supply power, inductor losses included | 47.499 | % | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_hot | P_out over the power available from the 50 ohm source | 13.388 | dB | met on the schematic |
| rf | pa_match and the whole rf path | ff_wcs_hot | DC power while transmitting, both supplies | 30.782 | mW | met on the schematic (binds only at tt) |
| rf | pa_match and the whole rf path | ff_wcs_hot | drain_efficiency_stretch | 47.499 | % | met on the schematic (stretch) (binds only at tt) |
| idle | the enabled amplifier, stability | ss_hv_cold | output with the RF input idle and terminated, amplifier enabled | -113.55 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ss_hv_cold | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.18232 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ss_hv_hot | output with the RF input idle and terminated, amplifier enabled | -114.71 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ss_hv_hot | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.22276 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ff_lv_cold | output with the RF input idle and terminated, amplifier enabled | -129.51 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ff_lv_cold | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.00057187 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ff_lv_hot | output with the RF input idle and terminated, amplifier enabled | -129.43 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ff_lv_hot | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.0011355 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ss_bcs_cold | output with the RF input idle and terminated, amplifier enabled | -127.98 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ss_bcs_cold | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.0041275 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ss_bcs_hot | output with the RF input idle and terminated, amplifier enabled | -129.23 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ss_bcs_hot | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.0013367 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ff_wcs_cold | output with the RF input idle and terminated, amplifier enabled | -116.35 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ff_wcs_cold | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -0.15666 | dB | met on the schematic |
| idle | the enabled amplifier, stability | ff_wcs_hot | output with the RF input idle and terminated, amplifier enabled | -104.23 | dBm | met on the schematic |
| idle | the enabled amplifier, stability | ff_wcs_hot | ac power in the load, last 50 ns over the 50 ns before, rf input idle | -2.0263 | dB | met on the schematic |
| startup | pa_bias and pa_startup | ss_hv_cold | self-biased reference at 90% of its current, from enable and from a supply ramp | 8.8202 | ns | met on the schematic |
| startup | pa_bias and pa_startup | ss_hv_hot | self-biased reference at 90% of its current, from enable and from a supply ramp | 15.061 | ns | met on the schematic |
| startup | pa_bias and pa_startup | ff_lv_cold | self-biased reference at 90% of its current, from enable and from a supply ramp | 10.322 | ns | met on the schematic |
| startup | pa_bias and pa_startup | ff_lv_hot | self-biased reference at 90% of its current, from enable and from a supply ramp | 12.776 | ns | met on the schematic |
| startup | pa_bias and pa_startup | ss_bcs_cold | self-biased reference at 90% of its current, from enable and from a supply ramp | 6.4268 | ns | met on the schematic |
| startup | pa_bias and pa_startup | ss_bcs_hot | self-biased reference at 90% of its current, from enable and from a supply ramp | 11.924 | ns | met on the schematic |
| startup | pa_bias and pa_startup | ff_wcs_cold | self-biased reference at 90% of its current, from enable and from a supply ramp | 6.5337 | ns | met on the schematic |
| startup | pa_bias and pa_startup | ff_wcs_hot | self-biased reference at 90% of its current, from enable and from a supply ramp | 4.7108 | ns | met on the schematic |
| pa_out_dc | pa_out | ss_hv_cold | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 49.538 | mA | met |
| pa_out_dc | pa_out | ss_hv_hot | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 35.954 | mA | met |
| pa_out_dc | pa_out | ff_lv_cold | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 72.035 | mA | met |
| pa_out_dc | pa_out | ff_lv_hot | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 49.941 | mA | met |
| pa_out_dc | pa_out | ss_bcs_cold | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 49.147 | mA | met |
| pa_out_dc | pa_out | ss_bcs_hot | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 35.604 | mA | met |
| pa_out_dc | pa_out | ff_wcs_cold | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 72.671 | mA | met |
| pa_out_dc | pa_out | ff_wcs_hot | output device drain current, gate at 1.48 V through 50 ohm, drain at the supply | 50.51 | mA | met |
| swing | pa_driver | ss_hv_cold | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.58965 | V | met |
| swing | pa_driver | ss_hv_hot | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.56685 | V | met |
| swing | pa_driver | ff_lv_cold | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.51443 | V | met |
| swing | pa_driver | ff_lv_hot | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.50491 | V | met |
| swing | pa_driver | ss_bcs_cold | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.44043 | V | met |
| swing | pa_driver | ss_bcs_hot | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.43526 | V | met |
| swing | pa_driver | ff_wcs_cold | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.61412 | V | met |
| swing | pa_driver | ff_wcs_hot | fundamental amplitude at the output gate, 2.44 GHz, -4 dBm available from 50 ohm | 0.60134 | V | met |

Each run is `signoff sim CONFIG BENCH --corner CORNER --samples 0`, with its deck and log under build/crossings/, on the work tree of commit 262805f-dirty.
