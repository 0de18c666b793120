# ginger-burst

ginger-burst is a 2.44 GHz class-AB power amplifier driver on IHP SG13G2 for a duty-cycled short-range transceiver. It delivers at least 6 dBm into 50 ohm from a 1.14 to 1.26 V supply over -40 to 85 C, and it is back within 1 dB of full power 200 ns after enable. The output device and its load line are sized with an on-resistance-aware Fourier model of the drain waveforms (Gogineni, del Alamo and Valdes-Garcia, "Analytical Model for RF Power Performance of Deeply Scaled CMOS Devices", IEEE RFIC 2011, section II), because at 1.2 V the on-resistance, not the supply, sets the knee.

```
        vdd                                                   vdd_pa
         |                                                       |
rfin --[input network]--[pa_driver]--Cc--+--gate--[pa_out]    [choke]
        DC block, L,    three inverters  |        700 um HV      |
        shunt C         (pa_match)      Rb        NMOS CS        +--drain--Cs--rfout (50 ohm)
                                         |                       |
                                        vgb                     Cd
                                         |
 clk, en, rst_n --[pa_ctrl]-- bias_on, drv_on, kick --[pa_startup]--[pa_bias: reference, replica servo]
                      |
                    ready
```

## Results

Every figure below comes from one run of `signoff run signoff/pa.toml` on the commit that added this table, which writes the same figures to build/signoff/pa/spec/table.md. No layout is drawn yet, so every figure is from the schematic with estimated wire loads. The corners are tt (1.20 V, 27 C), ss_cold and ss_hot (1.14 V, -40 and 85 C) and ff_cold and ff_hot (1.26 V, -40 and 85 C).

| Figure | Limit | Worst (schematic) | Corner | Range over the corners |
|---|---|---|---|---|
| P_out at 2.44 GHz, -4 dBm available from 50 ohm (rf.pout_dbm) | at least 6 dBm | 6.62 dBm | ss_hot | 6.62 to 9.41 dBm |
| power gain (rf.gain_db) | at least 8 dB | 10.62 dB | ss_hot | 10.62 to 13.41 dB |
| drain efficiency, inductor losses included (rf.de_pct) | at least 25% | 31.4% | ss_hot | 31.4 to 42.6% |
| drain efficiency, stretch (rf.de_pct) | at least 35% at tt | 38.0% | tt | |
| DC power while transmitting (rf.pdc_mw) | at most 32 mW at tt | 27.7 mW | tt | |
| device stress over rating (rf.stress_ratio) | at most 1 | 0.77 | ff_cold | 0.67 to 0.77 |
| enable to within 1 dB of final P_out (enable.settle_ns) | at most 200 ns | 61.9 ns | ss_hot | 35.2 to 61.9 ns |
| final P_out after enable by the sequencer (enable.pout_dbm) | at least 6 dBm | 6.61 dBm | ss_hot | 6.61 to 9.41 dBm, 8.26 dBm at tt |
| power-down current, clock running (powerdown.idd_ua) | at most 3 uA at ff_hot | 1.95 uA | ff_hot | |
| load power with the input idle (idle.out_dbm) | at most -40 dBm | -114.6 dBm | ss_cold | -128.2 to -114.6 dBm |
| growth of the idle load power (idle.growth_db) | at most 1 dB | 0.00 dB | tt | -0.25 to 0.00 dB |
| reference start-up (startup.start_ns) | at most 50 ns | 16.1 ns | ss_hot | 6.7 to 16.1 ns |
| P_out, ten mismatch samples at tt | at least 6 dBm | 8.23 dBm | tt | 8.23 to 8.35 dBm |
| drain efficiency, ten mismatch samples at tt | at least 25% | 37.9% | tt | 37.9 to 38.3% |
| model P_out against the transistors | at most 1.5 dB | not measured | | |
| sequencer bench, reset test and flow | | not measured | | |

Rows that are not met, and parts not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Running it

The machine needs the IHP SG13G2 kit under $PDK_ROOT, ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff` is a sign-off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Set up, build, and run the whole amplifier with its sequencer at the typical corner:

    make setup all typical

Run the tests, which are the model and script tests and the whole sign-off at every corner:

    make test

`bash .ci/run` does both on a fresh clone.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: pa_out, pa_driver, pa_bias, pa_startup, pa_match, the analog top pa_core and the top ginger_burst, and the d_cosim view of pa_ctrl |
| rtl/ | pa_ctrl in SystemVerilog |
| benches/ | ngspice benches rf, enable, powerdown, idle and startup, and the settling script of the enable bench |
| model/ | the power model |
| scripts/ | device tables, output sizing, sequencer synthesis and its netlist converter |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | reference text for the blocks, the sizing, the design review and the design failures |

## Documents

| Document | Subject |
|---|---|
| doc/rf_path.md | input network, driver and output network |
| doc/bias.md | reference, replica servo, kick and start-up |
| doc/sequencer.md | pa_ctrl, its timing, synthesis and the two SPICE views |
| doc/sizing.md | output device sizing with the model, beside the zero-on-resistance textbook result |
| doc/design_review.rst | faults found in the plan and in the first simulations, with their fixes and runs |
| doc/failures/ | one note for each design failure met, with cause and fix |
