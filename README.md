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

Schematic figures from `signoff run signoff/pa.toml` (the run of the commit that last changed them, table written by signoff to build/signoff/pa/spec/table.md). No layout is drawn yet, so every figure is from the schematic with estimated wire loads.

RESULTS_TABLE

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
