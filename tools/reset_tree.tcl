# Reset tree netlist generator

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches decks.tcl]
set results [file join $root build flow results sky130hd centroid base]
set output [file join $root benches reset_tree.sp]
set output_pins {X Y Q Q_N}
set clear_pins {RESET_B SET_B}
# The logic's clear comes from the bias generator's ready output
set port ready
set supply_pin vpwr_$port

proc fail {message} {
    puts stderr "reset_tree: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {decks::slurp $path} text]} { fail "$text, run make flow first" }
    return $text
}

# Read the routed instances
set verilog [read_text [file join $results 6_final.v]]
set instances [dict create]
set sinks [dict create]
set drivers [dict create]
foreach {- cell name pins} [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(([^;]*)\);} $verilog] {
    set connections [dict create]
    foreach {- pin net} [regexp -all -inline {\.(\w+)\(\s*([^)\s]*)\s*\)} $pins] {
        dict set connections $pin $net
        if {$pin in $output_pins} {
            dict set drivers $net [list $name $pin]
        } else {
            dict lappend sinks $net [list $name $pin]
        }
    }
    dict set instances $name [list $cell $connections]
}
if {[dict size $instances] == 0} { fail "6_final.v holds no sky130_fd_sc_hd instances" }
puts "reset_tree: [dict size $instances] instances in the routed netlist"

# Read the routed wire capacitance of every net
set spef [read_text [file join $results 6_final.spef]]
if {![regexp {\*C_UNIT 1 PF} $spef]} { fail "6_final.spef is not in pF" }
set names [dict create]
foreach {- index name} [regexp -all -inline -line {^\*(\d+) (\S+)$} $spef] {
    dict set names "*$index" $name
}
set wire [dict create]
set resistance [dict create]
set net ""
set section ""
foreach line [split $spef \n] {
    if {[regexp {^\*D_NET (\S+) (\S+)$} $line -> key total]} {
        set net [expr {[dict exists $names $key] ? [dict get $names $key] : $key}]
        dict set wire $net $total
        dict set resistance $net 0.0
        set section ""
    } elseif {[regexp {^\*(CONN|CAP|RES|END)} $line -> section]} {
    } elseif {$section eq "RES" && [regexp {^\d+ \S+ \S+ (\S+)\s*$} $line -> value]} {
        dict set resistance $net [expr {[dict get $resistance $net] + $value}]
    }
}

proc output_net {name} {
    global instances output_pins
    lassign [dict get $instances $name] cell connections
    foreach pin $output_pins {
        if {[dict exists $connections $pin]} { return [dict get $connections $pin] }
    }
    fail "$name ($cell) has no output pin"
}

# Follow the port through the logic to the clear pins of the flip-flops
set kept [dict create]
set flops [dict create]
set nets [list $port]
set queue [list $port]
while {[llength $queue] > 0} {
    set queue [lassign $queue net]
    if {![dict exists $sinks $net]} { fail "net $net drives nothing, and 6_final.v must have a port $port that reaches the clear pins" }
    foreach sink [dict get $sinks $net] {
        lassign $sink name pin
        if {[dict exists $kept $name]} { continue }
        dict set kept $name $pin
        if {$pin in $clear_pins} {
            dict set flops $name $pin
            continue
        }
        set next [output_net $name]
        lappend nets $next
        lappend queue $next
    }
}

set path $nets
if {[dict size $flops] == 0} { fail "$port reaches no clear pin" }

# Take each other input of the logic on the path from its own port buffer
set ports [list $port]
foreach name [dict keys $kept] {
    if {[dict exists $flops $name]} { continue }
    lassign [dict get $instances $name] cell connections
    dict for {pin net} $connections {
        if {$pin in $output_pins || $net in $nets} { continue }
        if {![dict exists $drivers $net]} { fail "$name pin $pin sits on $net, which has no driver" }
        set driver [lindex [dict get $drivers $net] 0]
        lassign [dict get $instances $driver] driver_cell driver_connections
        set source [dict get $driver_connections A]
        if {[dict size $driver_connections] != 2 || [dict exists $drivers $source]} {
            fail "$name pin $pin is driven by $driver ($driver_cell), not by a port buffer"
        }
        dict set kept $driver A
        lappend nets $net $source
        lappend ports $source
    }
}
# Check that each net can be lumped
foreach net $nets {
    if {![dict exists $wire $net]} { fail "6_final.spef holds no net $net" }
    set delay [expr {[dict get $wire $net] * 1e-12 * [dict get $resistance $net]}]
    if {$delay > 10e-12} {
        fail [format "net %s has %.3g ps of wire delay, too much to lump at its driver" $net [expr {$delay * 1e12}]]
    }
}

# Read a cell's port order from the kit's SPICE netlist
set kit_spice [read_text [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
proc port_order {cell} {
    global kit_spice
    if {![regexp -line "^\\.subckt $cell (.*)\$" $kit_spice -> ports]} { fail "the kit's SPICE netlist has no $cell" }
    return $ports
}

# Name instances and nets for SPICE
proc spice_name {name} {
    return [string trim [regsub -all {[^A-Za-z0-9]+} $name _] _]
}

# Write the fixture
set commit [exec git -C $root rev-parse --short HEAD]
if {[catch {exec git -C $root diff --quiet HEAD -- rtl flow}]} {
    append commit " with local changes to rtl or flow"
}
set handle [open $output w]
puts $handle "* centroid reset tree"
puts $handle "* Generated by tools/reset_tree.tcl from the routed netlist and SPEF of make flow at commit $commit, edit the generator instead."
puts $handle "* Each net's routed capacitance is lumped at its driver, because its wire resistance (noted on each line) times"
puts $handle "* its capacitance stays under 10 ps. The flip-flops' data and clock pins are tied low, so they hold their cleared"
puts $handle "* state. $supply_pin supplies the cell on the $port port alone, so its current can be measured."
puts $handle "* Clear path from $port: [join [lmap net $path {spice_name $net}]]"
puts $handle ""
puts $handle ".subckt reset_tree [join [lmap name $ports {spice_name $name}]] $supply_pin vdd vss"
set counts [dict create]
foreach name [lsort [dict keys $kept]] {
    lassign [dict get $instances $name] cell pins
    set supply [expr {[dict exists $pins A] && [dict get $pins A] eq $port ? $supply_pin : "vdd"}]
    dict set pins VGND vss
    dict set pins VNB vss
    dict set pins VPB vdd
    dict set pins VPWR $supply
    set nodes {}
    foreach pin [port_order $cell] {
        if {![dict exists $pins $pin]} { fail "$name leaves pin $pin of $cell open" }
        set net [dict get $pins $pin]
        if {$net in [concat $nets vss vdd $supply_pin]} {
            lappend nodes [spice_name $net]
        } elseif {$pin in $output_pins} {
            lappend nodes [spice_name $name]_[string tolower $pin]
        } else {
            lappend nodes vss
        }
    }
    puts $handle "x[spice_name $name] [join $nodes { }] $cell"
    dict incr counts "$cell [dict get $kept $name]"
}
puts $handle ""
foreach net $nets {
    puts $handle [format "cwire_%s %s vss %.4gf ; %.0f ohm" [spice_name $net] [spice_name $net] \
        [expr {[dict get $wire $net] * 1e3}] [dict get $resistance $net]]
}
puts $handle ".ends reset_tree"
close $handle

# Report the tree
dict for {key count} $counts {
    puts "reset_tree: $count x $key"
}
foreach net $nets {
    puts [format "reset_tree: net %s %.3g fF" $net [expr {[dict get $wire $net] * 1e3}]]
}
puts "reset_tree: wrote $output"
