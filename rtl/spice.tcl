yosys -import

if {$argc != 4} {
    puts stderr "usage: yosys -c spice.tcl -- TOP CELLS.spice NETLIST.v OUTPUT.spice"
    exit 2
}
lassign $argv top library netlist output
set supplies {VDD VSS}
set rails {vddd gnd}

# black boxes in the port order of the kit's subcircuits, supplies as inputs for add -global_input
set handle [open $library]
set text [read $handle]
close $handle
regsub -all {\n\+} $text " " text
set stubs ""
set ports [dict create]
foreach line [split $text \n] {
    if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> cell names]} {
        continue
    }
    set names [lsearch -all -inline -not [regexp -all -inline {\S+} $names] *=*]
    dict set ports $cell $names
    set declarations {}
    foreach name $names {
        lappend declarations "[expr {$name in $supplies ? "input" : "inout"}] $name;"
    }
    append stubs "module $cell ([join $names {, }]);\n  [join $declarations { }]\nendmodule\n"
}
set stub_file $output.cells.v
set handle [open $stub_file w]
puts -nonewline $handle $stubs
close $handle

read_verilog $stub_file
file delete $stub_file

# flat netlist of kit cells
# a cell port of another width than the kit's would be truncated, so it is an error
logger -werror {Resizing cell port}
read_verilog -noautowire $netlist
hierarchy -check -keep_positionals -top $top
select -assert-none =* =A:blackbox =A:top %u %d

# opt_clean drops a cell whose outputs it cannot see (pins given by position), so every
# cell is kept. Buses are split so that aliases of single bits (sync[1] and released) are
# merged instead of written as 0 V sources.
setattr -set keep 1 $top/t:*
splitnets
opt_clean -purge

# what write_spice would pass on silently
proc unescape {name} {
    return [string trimleft $name \\]
}
set errors {}
set nodes [dict create]
foreach name [concat $supplies $rails 0] {
    dict set nodes [string tolower $name] "supply $name"
}
set cell ""
foreach line [split [tee -q -s result.string dump $top] \n] {
    set line [string trim $line]
    if {[regexp {^wire (.*)\\(\S+)$} $line -> options name]} {
        # write_spice maps these characters to _, and SPICE ignores case
        set node [string tolower [regsub -all {[][$()<>=\\]} $name _]]
        set width 1
        regexp {width (\d+)} $options -> width
        for {set bit 0} {$bit < $width} {incr bit} {
            set bit_node [expr {$width > 1 ? "$node.$bit" : $node}]
            if {[dict exists $nodes $bit_node]} {
                lappend errors "net '$name' and [dict get $nodes $bit_node] both map to node '$bit_node'"
            }
            dict set nodes $bit_node "net '$name'"
        }
    } elseif {[regexp {^cell (\S+) (\S+)$} $line -> type name]} {
        set cell [unescape $name]
        set type [unescape $type]
        set connected {}
        set positional 0
        if {![dict exists $ports $type]} {
            lappend errors "cell '$type' of '$cell' is not in the cell library"
        }
    } elseif {[regexp {^connect (\S+) (.*)$} $line -> pin signal]} {
        set constant [regexp {(^|[ \{])\d+'} $signal]
        if {$cell eq ""} {
            if {$constant} {
                lappend errors "constant $signal drives [unescape $pin]; constants must be tie cells"
            } else {
                lappend errors "ports [unescape $pin] and [unescape $signal] are joined"
            }
            continue
        }
        set pin [unescape $pin]
        lappend connected $pin
        if {[string match {$*} $pin]} {
            set positional 1
        } elseif {$pin in $supplies} {
            lappend errors "supply pin $pin of '$cell' is connected in the netlist"
        } elseif {$signal eq "{ }"} {
            lappend errors "pin '$pin' of '$cell' is unconnected"
        } elseif {$constant} {
            lappend errors "pin '$pin' of '$cell' is tied to constant $signal; constants must be tie cells"
        }
    } elseif {$cell ne "" && $line eq "end"} {
        if {$positional} {
            lappend errors "'$cell' connects its pins by position"
        } elseif {[dict exists $ports $type]} {
            foreach pin [dict get $ports $type] {
                if {$pin ni $supplies && $pin ni $connected} {
                    lappend errors "pin '$pin' of '$cell' is unconnected"
                }
            }
        }
        set cell ""
    }
}
if {[llength $errors]} {
    puts stderr [join $errors \n]
    exit 1
}

# supplies tied to the rails, after the module's own ports
# add -global_input skips black boxes, so the cells are plain modules meanwhile
setattr -mod -unset blackbox =A:blackbox
foreach supply $supplies rail $rails {
    add -global_input $supply 1
    yosys cd $top
    yosys rename $supply $rail
    yosys cd
}
setattr -mod -set blackbox 1 =* =A:top %d
setattr -mod -unset top $top

# the kit's subcircuits are included, not copied
write_spice -big_endian $output.tmp
set handle [open $output.tmp]
set lines [split [read $handle] \n]
close $handle
set handle [open $output.tmp w]
puts -nonewline $handle [join [linsert $lines 1 ".include [file normalize $library]"] \n]
close $handle
file rename -force $output.tmp $output
