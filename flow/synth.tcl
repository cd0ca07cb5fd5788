# bacsub_ctrl synthesis to sg13g2_stdcell
yosys -import

set top bacsub_ctrl
set out build/rtl
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cells $kit/spice/sg13g2_stdcell.spice
file mkdir $out

# Read the kit's pin orders
set ports [dict create]
set handle [open $cells r]
while {[gets $handle line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        dict set ports $name [regexp -all -inline {\S+} $pins]
    }
}
close $handle

# Synthesize
read_liberty -lib $liberty
read_verilog -sv rtl/$top.sv
synth -top $top -flatten

# Build each register from two kit latches (flow/latch_pair.v)
dfflegalize -cell {$_DFF_PN0_} x
techmap -map flow/latch_pair.v
dfflibmap -liberty $liberty
# Map without the cells that put three or more PMOS in series (NOR3, NOR4, OR3, OR4,
# A221OI) or four NMOS (NAND4, AND4), and without the MUX cells: at ss, 0 C, 0.45 V these
# are the slowest gates, and long stacks are the most hurt by mismatch. flow/config.mk
# keeps the stock flow off the same cells.
abc -liberty $liberty {*}[concat {*}[lmap cell {
    sg13g2_nor3* sg13g2_nor4* sg13g2_or3* sg13g2_or4* sg13g2_nand4* sg13g2_and4*
    sg13g2_a221oi* sg13g2_mux*
} {list -dont_use $cell}]]
opt -purge

# Buffer the clock and the reset. At ss_cold 0.45 V a buf_1 took about 300 ns to swing
# the 34 clock pins of the first control logic, and its flops missed their edges.
setattr -set clkbuf_sink 1 =sg13g2_dl*/w:GATE =sg13g2_dl*/w:GATE_N =sg13g2_dl*/w:RESET_B
clkbufmap -buf sg13g2_buf_8 X:A
opt_clean

# Tie constants, separate joined ports and write the Verilog netlist
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
tee -o $out/$top.stat stat -liberty $liberty
write_verilog -noattr $out/$top.v

# Declare every kit cell with its SPICE pin order, so write_spice follows it
set stub [open $out/stdcell_ports.v w]
dict for {name pins} $ports {
    puts $stub "(* blackbox *) module $name ([join $pins {, }]);"
    foreach pin $pins { puts $stub "  inout $pin;" }
    puts $stub "endmodule"
}
close $stub
read_verilog -lib -overwrite $out/stdcell_ports.v

# Drop the top mark, so write_spice keeps bacsub_ctrl a subcircuit
setattr -mod -unset top $top
write_spice $out/$top.raw.sp

# Read the kit's pin directions and its wire-load model for this area
set handle [open $liberty r]
set library [read $handle]
close $handle
set handle [open $out/$top.stat r]
regexp {Chip area for module [^:]*:\s*([0-9.]+)} [read $handle] -> area
close $handle
regexp {default_wire_load_selection\s*:\s*"?([^";]+)"?} $library -> selection
regexp "wire_load_selection \\(\"?$selection\"?\\) \\{(\[^\}\]*)\\}" $library -> ranges
foreach {-> low high name} [regexp -all -inline {wire_load_from_area \(([0-9.e+]+), ([0-9.e+]+), ([^)]+)\)} $ranges] {
    if {$area >= $low && $area < $high} { set model $name }
}
regexp "wire_load \\(\"?$model\"?\\) \\{(\[^\}\]*)\\}" $library -> table
regexp {capacitance\s*:\s*([0-9.e+-]+)} $table -> capacitance_per_um
regexp {slope\s*:\s*([0-9.e+-]+)} $table -> slope
set lengths [lmap {-> fanout length} [regexp -all -inline {fanout_length \(([0-9]+), ([0-9.]+)\)} $table] {list $fanout $length}]

proc wire_length {lengths slope fanout} {
    set previous [lindex $lengths 0]
    if {$fanout <= [lindex $previous 0]} { return [lindex $previous 1] }
    foreach point [lrange $lengths 1 end] {
        lassign $previous f0 l0
        lassign $point f1 l1
        if {$fanout <= $f1} { return [expr {$l0 + ($l1 - $l0) * ($fanout - $f0) / double($f1 - $f0)}] }
        set previous $point
    }
    lassign $previous f0 l0
    return [expr {$l0 + $slope * ($fanout - $f0)}]
}

proc cell_directions {library cell} {
    set begin [string first "cell ($cell)" $library]
    if {$begin < 0} { error "$cell is not in the Liberty" }
    set end [string first "  cell (" $library [expr {$begin + 1}]]
    set text [string range $library $begin [expr {$end < 0 ? "end" : $end}]]
    set directions [dict create]
    foreach {-> pin direction} [regexp -all -inline {pin \(\"?(\w+)\"?\) \{[^{}]*direction : \"?(\w+)} $text] {
        dict set directions $pin $direction
    }
    return $directions
}

# Rewrite the netlist: flat bit names, numbered nets named, supplies on every cell.
# Bus bits come LSB first, as A_0 ... A_6, and VDD VSS follow the module's ports.
set handle [open $out/$top.raw.sp r]
set raw [read $handle]
close $handle
proc net_name {field} {
    regsub -all {\.([0-9]+)$} $field {_\1} field
    if {[string is digit -strict $field]} { set field net$field }
    return $field
}

# Name each register's latches and the master's output after the register (Xrunning_m,
# Xrunning_s and running_m for running), and each clock-tree buffer's output after its
# input (CLK_buf), so that benches can probe them
set renames [dict create]
set cell_names [dict create]
set masters [dict create]
foreach line [split $raw "\n"] {
    set fields [lmap field [regexp -all -inline {\S+} $line] {net_name $field}]
    set cell [lindex $fields end]
    if {$cell eq "sg13g2_dlhrq_1"} {
        set register [lindex $fields 1]
        dict set renames [lindex $fields 2] "${register}_m"
        dict set cell_names [lindex $fields 0] "X${register}_s"
    } elseif {$cell eq "sg13g2_dllrq_1"} {
        dict set masters [lindex $fields 1] [lindex $fields 0]
    } elseif {$cell eq "sg13g2_buf_8"} {
        dict set renames [lindex $fields 1] "[lindex $fields 2]_buf"
    }
}
dict for {output instance} $masters {
    if {[dict exists $renames $output]} { dict set cell_names $instance "X[dict get $renames $output]" }
}

set lines {}
lappend lines "* $top, synthesized to sg13g2_stdcell"
set instances 0
set loads [dict create]
set directions [dict create]
foreach line [split $raw "\n"] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0 || [string index $line 0] eq "*"} { continue }
    set fields [lmap field $fields {
        set field [net_name $field]
        if {[dict exists $renames $field]} { set field [dict get $renames $field] }
        set field
    }]
    set head [string tolower [lindex $fields 0]]
    if {$head eq ".subckt"} {
        lappend lines "[join $fields { }] VDD VSS"
        foreach port [lrange $fields 2 end] { dict set loads $port 0 }
    } elseif {$head eq ".ends"} {
        continue
    } elseif {[string index $head 0] eq "x"} {
        set cell [lindex $fields end]
        if {![dict exists $ports $cell]} { error "$cell is not a kit cell" }
        set pins [dict get $ports $cell]
        set nets [lrange $fields 1 end-1]
        if {[llength $nets] != [llength $pins] || [lrange $pins end-1 end] ne {VDD VSS}} {
            error "$cell: [llength $nets] nets for pins $pins"
        }
        foreach supply [lrange $nets end-1 end] {
            if {![string match _NC* $supply]} { error "$cell: supply pin tied to $supply" }
        }
        set nets [lreplace $nets end-1 end VDD VSS]
        set name [lindex $fields 0]
        if {[dict exists $cell_names $name]} { set name [dict get $cell_names $name] }
        lappend lines "$name [join $nets { }] $cell"
        incr instances
        if {![dict exists $directions $cell]} { dict set directions $cell [cell_directions $library $cell] }
        foreach pin [lrange $pins 0 end-2] net [lrange $nets 0 end-2] {
            if {[string match _NC* $net]} { continue }
            if {![dict exists $loads $net]} { dict set loads $net 0 }
            if {[dict get $directions $cell $pin] eq "input"} { dict incr loads $net }
        }
    } else {
        error "unexpected netlist line: $line"
    }
}

# Load every net with the kit's wire-load estimate for its fanout
lappend lines "* wire load $model of $selection for [format %.0f $area] um2"
dict for {net fanout} $loads {
    set farads [expr {$capacitance_per_um * 1e-12 * [wire_length $lengths $slope [expr {max($fanout, 1)}]]}]
    lappend lines "Cwire_$net $net VSS [format %.3g $farads]"
}
lappend lines .ends

set handle [open $out/$top.sp w]
puts $handle [join $lines "\n"]
close $handle
file delete $out/$top.raw.sp
puts "wrote $out/$top.sp with $instances cells, wire load $model"
