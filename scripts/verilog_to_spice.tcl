yosys -import

proc fail {message} {
    error "verilog_to_spice: $message"
}

foreach name {NETLIST CELL_SPICE OUTPUT_BUFFERS SPICE_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}

proc selected {pattern} {
    return [tee -q -s result.string select -list {*}$pattern]
}

proc object_name {path} {
    return [lindex [split $path /] end]
}

# kit cells as blackboxes
# write_spice takes the pin order from the blackbox, so the ports are added in
# the order of the kit's subcircuits (outputs, inputs, VDD, VSS)
if {![file isfile $::env(CELL_SPICE)]} {
    fail "missing cell library $::env(CELL_SPICE)"
}
set library [open $::env(CELL_SPICE)]
set text [regsub -all {\n\+} [read $library] " "]
close $library
foreach line [split $text "\n"] {
    if {![regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> cell pins]} continue
    add -mod $cell
    set kit_pins($cell) {}
    foreach pin $pins {
        if {[string first "=" $pin] < 0} {
            add -inout $pin 1 $cell
            lappend kit_pins($cell) $pin
        }
    }
    setattr -mod -set blackbox 1 $cell
}
if {[array size kit_pins] == 0} {
    fail "no .subckt in $::env(CELL_SPICE)"
}

read_verilog -noautowire $::env(NETLIST)
set modules [tee -q -s result.string select -list-mod *]
if {[llength $modules] != 1} {
    fail "expected one module in $::env(NETLIST), found [llength $modules]"
}
set top [lindex $modules 0]

# unknown cells and pins stop here
hierarchy -check -top $top

# port order, a vector from its left index to its right
# d_cosim maps a vector port to its vector in this order, most significant bit first
set port_order {}
set vector_bits {}
foreach line [split [tee -q -s result.string portlist $top] "\n"] {
    if {![regexp {^(?:input|output|inout) \[(\d+):(\d+)\] (\S+)$} $line -> left right name]} continue
    if {$left == $right} {
        lappend port_order $name
        continue
    }
    set step [expr {$left > $right ? -1 : 1}]
    for {set index $left} {$index != $right + $step} {incr index $step} {
        lappend port_order $name$index
        lappend vector_bits ${name}_$index $name$index
        set vector_of($name$index) $name
    }
}
if {![llength $port_order]} {
    fail "$top has no ports"
}

splitnets -ports -format _
yosys rename -unescape $top

# ngspice takes brackets in a node name for an XSPICE vector, so a port bit is named
# like pwr1 rather than pwr_1
yosys cd $top
foreach {split_name bit_name} $vector_bits {
    if {[llength [selected w:$bit_name]]} {
        fail "port bit $split_name cannot be named $bit_name, a net of that name exists"
    }
    yosys rename $split_name $bit_name
}
yosys cd ..

# the netlist must come tie-mapped, so a constant on a pin is refused rather
# than tied to a rail
hilomap -hicell constant_one Y -locell constant_zero Y $top
set constants "$top/t:constant_one $top/t:constant_zero %u"
foreach path [selected "$constants %x2 $top/c:* %i $constants %d"] {
    fail "constant on a pin of [object_name $path], tie cells are expected"
}
if {[llength [selected $constants]]} {
    fail "constant on an output, tie cells are expected"
}

# open pins
foreach cell [array names kit_pins] {
    if {![llength [selected "$top/t:$cell"]]} continue
    foreach pin $kit_pins($cell) {
        if {$pin in {VDD VSS}} continue
        foreach path [selected "$top/t:$cell $top/w:* %x1:+$cell\[$pin\] $top/t:$cell %i %d"] {
            fail "pin $pin of [object_name $path] ($cell) is unconnected"
        }
    }
}

# output buffers
set default_buffer ""
foreach entry $::env(OUTPUT_BUFFERS) {
    if {[regexp {^([^=]+)=([^=]+)$} $entry -> port cell]} {
        set buffer($port) $cell
    } elseif {[string first "=" $entry] < 0} {
        set default_buffer $entry
    } else {
        fail "bad OUTPUT_BUFFERS entry $entry"
    }
}
foreach path [selected $top/o:*] {
    set port [object_name $path]
    if {[info exists buffer($port)]} {
        set cell $buffer($port)
    } elseif {[info exists vector_of($port)] && [info exists buffer($vector_of($port))]} {
        set cell $buffer($vector_of($port))
    } elseif {$default_buffer ne ""} {
        set cell $default_buffer
    } else {
        fail "no output buffer for $port"
    }
    if {![info exists kit_pins($cell)] || [lsort $kit_pins($cell)] ne {A VDD VSS X}} {
        fail "$cell is not a kit buffer with pins X A VDD VSS"
    }
    iopadmap -outpad $cell A:X -bits $top/w:$port
}
opt_clean

# core nets
yosys cd $top
foreach path [selected o:*] {
    set port [object_name $path]
    if {[llength [selected "w:\$iopadmap\$$port"]]} {
        yosys rename "\$iopadmap\$$port" ${port}_core
    }
    set core w:[object_name [selected "w:$port %x1 c:* %i %x1:+\[A\] w:* %i"]]
    if {[llength [selected "$core %x1 c:* %i"]] < 2 && ![llength [selected "$core i:* %i"]]} {
        fail "output $port is driven by no cell"
    }
}
foreach path [selected "w:\$*"] {
    fail "net [object_name $path] is left without a name"
}
yosys cd ..

# supplies
add -inout vdd 1 $top
add -inout vss 1 $top
yosys cd $top
foreach path [selected c:*] {
    connect -port [object_name $path] VDD vdd
    connect -port [object_name $path] VSS vss
}
yosys cd ..

# write_spice numbers the instances (X0, X1 and so on), so the instance names
# of the Verilog netlist are lost
setattr -mod -unset top $top
write_spice -neg vss -pos vdd $::env(SPICE_NETLIST)

# write_spice lists the bits of a split port least significant first
set netlist [open $::env(SPICE_NETLIST)]
set text [read $netlist]
close $netlist
set header_pattern "(?n)^\\.SUBCKT $top (.*)$"
if {![regexp $header_pattern $text -> written]} {
    file delete $::env(SPICE_NETLIST)
    fail "no .SUBCKT $top line in the written netlist"
}
set wanted [concat $port_order vdd vss]
if {[lsort $written] ne [lsort $wanted]} {
    file delete $::env(SPICE_NETLIST)
    fail "written ports ($written) differ from the module ports ($wanted)"
}
regsub $header_pattern $text ".SUBCKT $top [join $wanted]" text
set netlist [open $::env(SPICE_NETLIST) w]
puts -nonewline $netlist $text
close $netlist
