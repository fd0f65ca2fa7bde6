# ============================================================================
# seq_spice.tcl  kit-ordered SPICE netlist of the synthesised lobrf_seq
# ============================================================================

# Usage: tclsh scripts/seq_spice.tcl YOSYS_SPICE CELLS_V KIT_SPICE OUTPUT

proc fail {message} {
    puts stderr "seq_spice: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# SPICE node names: no dots or brackets, and none that is a bare number
proc node_name {net} {
    global node_source
    if {[regexp {^[0-9]+$} $net]} {
        set node "n$net"
    } else {
        set node [regsub -all {[^A-Za-z0-9_]} $net _]
    }
    if {[dict exists $node_source $node] && [dict get $node_source $node] ne $net} {
        fail "nets [dict get $node_source $node] and $net both become $node"
    }
    dict set node_source $node $net
    return $node
}
set node_source [dict create]

if {[llength $argv] != 4} {
    fail "usage: tclsh seq_spice.tcl YOSYS_SPICE CELLS_V KIT_SPICE OUTPUT"
}
lassign $argv yosys_path cells_path kit_path out_path

set top_ports   {clk sleep hdr dis iso pch ready}
set supply_map  {VGND VSS VNB VSS VPB VDD VPWR VDD}

# ---------------------------------------------------------------- Yosys port order
# Yosys writes instance nets in the port order of the module it read, which
# the blackbox netlist records.
set yosys_ports [dict create]
foreach {match cell ports} [regexp -all -inline \
        {module\s+(\S+)\s*\(([^)]*)\)\s*;} [read_text $cells_path]] {
    set names {}
    foreach port [split $ports ,] {
        lappend names [string trim $port]
    }
    dict set yosys_ports $cell $names
}
if {[dict size $yosys_ports] == 0} {
    fail "no cell interface in $cells_path"
}

# ---------------------------------------------------------------- kit subcircuits
set kit_ports [dict create]
set kit_body  [dict create]
set current   ""
foreach line [split [read_text $kit_path] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
        set current $cell
        dict set kit_ports $cell [regexp -all -inline {\S+} $ports]
        dict set kit_body $cell "$line\n"
        continue
    }
    if {$current eq ""} {
        continue
    }
    dict append kit_body $current "$line\n"
    if {[regexp -nocase {^\.ends} $line]} {
        set current ""
    }
}

# ---------------------------------------------------------------- Yosys netlist
# Yosys writes every module kept in the hierarchy (the delay chains) as a
# .SUBCKT, and the top level as bare instances outside any .SUBCKT.
set modules      [dict create]
set module_order {}
set scope_lines  [dict create "" {}]
set current      ""
foreach line [split [read_text $yosys_path] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} {
        continue
    }
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> module ports]} {
        if {$current ne ""} {
            fail "module $module starts inside module $current"
        }
        if {[dict exists $modules $module] || $module eq "lobrf_seq"} {
            fail "module $module is written twice"
        }
        set ports [regexp -all -inline {\S+} $ports]
        if {[llength $ports] == 0} {
            fail "module $module has no port"
        }
        dict set modules $module $ports
        dict set scope_lines $module {}
        lappend module_order $module
        set current $module
        continue
    }
    if {[regexp -nocase {^\.ends\M} $line]} {
        if {$current eq ""} {
            fail ".ENDS outside a module in $yosys_path"
        }
        set current ""
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[string toupper [string index $line 0]] ne "X" || [llength $fields] < 3} {
        fail "unexpected line in $yosys_path: $line"
    }
    dict lappend scope_lines $current $line
}
if {$current ne ""} {
    fail "module $current has no .ENDS"
}

# ---------------------------------------------------------------- instances
# Kit cells are put into the kit's port order with their supplies. A kept
# module keeps its own order, with VDD and VSS appended.
set used {}
proc map_scope {scope} {
    global node_source yosys_ports kit_ports modules supply_map used
    set node_source [dict create]
    set instances {}
    set nets      [dict create]
    foreach line [dict get $::scope_lines $scope] {
        set fields [regexp -all -inline {\S+} $line]
        set name  [lindex $fields 0]
        set cell  [lindex $fields end]
        set conns [lrange $fields 1 end-1]

        if {[dict exists $modules $cell]} {
            set order [dict get $modules $cell]
            if {[llength $order] != [llength $conns]} {
                fail "$name has [llength $conns] nets, $cell has [llength $order] ports"
            }
            set mapped {}
            foreach net $conns {
                lappend mapped [node_name $net]
            }
            lappend mapped VDD VSS
        } else {
            if {![dict exists $yosys_ports $cell]} {
                fail "no port order for cell $cell ($name)"
            }
            if {![dict exists $kit_ports $cell]} {
                fail "cell $cell ($name) is not in $::kit_path"
            }
            set order [dict get $yosys_ports $cell]
            if {[llength $order] != [llength $conns]} {
                fail "$name has [llength $conns] nets, $cell has [llength $order] ports"
            }

            set by_port [dict create]
            foreach port $order net $conns {
                dict set by_port $port [node_name $net]
            }
            set mapped {}
            foreach port [dict get $kit_ports $cell] {
                if {[dict exists $by_port $port]} {
                    lappend mapped [dict get $by_port $port]
                    dict unset by_port $port
                } elseif {[dict exists $supply_map $port]} {
                    lappend mapped [dict get $supply_map $port]
                } else {
                    fail "pin $port of $cell ($name) is not connected"
                }
            }
            if {[dict size $by_port] > 0} {
                fail "pin [dict keys $by_port] of $cell ($name) is not in the kit subcircuit"
            }
            if {$cell ni $used} {
                lappend used $cell
            }
        }

        lappend instances "$name [join $mapped] $cell"
        foreach net $mapped {
            dict set nets $net 1
        }
    }
    return [list $instances $nets]
}

lassign [map_scope ""] instances nets
if {[llength $instances] == 0} {
    fail "no instance in $yosys_path"
}
foreach port $top_ports {
    if {![dict exists $nets $port]} {
        fail "port $port is not connected in $yosys_path"
    }
}

set module_text ""
foreach module $module_order {
    lassign [map_scope $module] module_instances module_nets
    set ports {}
    foreach port [dict get $modules $module] {
        set node [node_name $port]
        if {![dict exists $module_nets $node]} {
            fail "port $port of module $module is not connected"
        }
        lappend ports $node
    }
    append module_text "\n.subckt $module [join $ports] VDD VSS\n"
    foreach instance $module_instances {
        append module_text "$instance\n"
    }
    append module_text ".ends $module\n"
}

# ---------------------------------------------------------------- output
set script [file tail [info script]]
set text "* lobrf_seq.spice  generated by scripts/$script from the Yosys netlist, do not edit\n\n"
append text ".subckt lobrf_seq [join $top_ports] VDD VSS\n"
foreach instance $instances {
    append text "$instance\n"
}
append text ".ends lobrf_seq\n"
append text $module_text

append text "\n* kit cells used, copied from sky130_fd_sc_hd.spice\n"
foreach cell [lsort $used] {
    append text "\n[dict get $kit_body $cell]"
}

file mkdir [file dirname $out_path]
set channel [open $out_path w]
puts -nonewline $channel $text
close $channel
