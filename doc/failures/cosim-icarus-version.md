# Enable bench refused the sequencer's vvp file

Seen: with /usr/bin first on PATH, every enable run stopped with "VVP input file 12.0 can not be run with run time version 13.0 (stable)", so enable_time, function and function_typical had no value.

Cause: the machine has two Icarus installs, 12.0 in /usr/bin and 13.0 beside ngspice. d_cosim runs the vvp file in the libvvp.so of ngspice's own install, and the Makefile compiled the file with whichever iverilog came first on PATH.

Fix: mk/logic.mk compiles build/pa_ctrl/pa_ctrl.vvp with the iverilog beside ngspice, and fails with both versions named when the file's Icarus version is not the one in d_cosim's libvvp.so. The sequencer's own testbench and reset test run in either Icarus.

Run: `bash .ci/run` in a fresh clone with /usr/bin first on PATH and an empty HOME, as recorded in the README.
