yosys -import

foreach name {LIBERTY RTL_DIR SYNTH_NETLIST} {
    if {![info exists ::env($name)]} {
        error "synth_pa_ctrl: $name is not set"
    }
}
set liberty $::env(LIBERTY)
set rtl $::env(RTL_DIR)

read_liberty -lib $liberty
read_slang --top pa_ctrl $rtl/pa_ctrl_clock_gate.sv $rtl/pa_ctrl.sv
hierarchy -check -top pa_ctrl
synth -top pa_ctrl -flatten

dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# the kit clock gate must be the only load on clk
select -assert-count 1 t:sg13g2_lgcp_1
select -assert-count 1 w:clk %co1 c:* %i
select -assert-count 1 w:clk %co1 t:sg13g2_lgcp_1 %i
select -assert-max 12 t:sg13g2_df*

# the power level is held in latches, one a bit
select -assert-count 2 t:sg13g2_dlh* t:sg13g2_dll* %u

check -assert
tee -o [file rootname $::env(SYNTH_NETLIST)].stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $::env(SYNTH_NETLIST)
