yosys -import

if {$argc != 4} {
    puts stderr "usage: yosys -c spice.tcl -- TOP CELLS.spice NETLIST.v OUTPUT.spice"
    exit 2
}
lassign $argv top library netlist output
set supplies {VDD VSS}
set rails {vddd gnd}

# black boxes in the port order of the kit's subcircuits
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

# a cell port left at another width than the kit's is an error, not a truncation
logger -werror {Resizing cell port}
read_verilog $stub_file
file delete $stub_file
read_verilog $netlist
hierarchy -check -top $top
select -assert-none =* =A:blackbox =A:top %u %d
splitnets
opt_clean -purge

# pins left open, tied to a constant or given a supply
proc unescape {name} {
    return [string trimleft $name \\]
}
set errors {}
set cell ""
foreach line [split [tee -q -s result.string dump $top] \n] {
    if {[regexp {^\s*cell (\S+) (\S+)$} $line -> type name]} {
        set cell [unescape $name]
        set type [unescape $type]
        set connected {}
    } elseif {$cell eq "" && [regexp {^\s*connect (.*)$} $line -> connection]} {
        if {[regexp {(^|[ \{])\d+'} $connection]} {
            lappend errors "'connect $connection' drives a net from a constant; constants must be tie cells"
        }
    } elseif {[regexp {^\s*connect \\(\S+) (.*)$} $line -> pin signal]} {
        set constant [regexp {(^|[ \{])\d+'} $signal]
        lappend connected $pin
        if {$pin in $supplies} {
            lappend errors "supply pin $pin of '$cell' is connected in the netlist"
        } elseif {$signal eq "{ }"} {
            lappend errors "pin '$pin' of '$cell' is unconnected"
        } elseif {$constant} {
            lappend errors "pin '$pin' of '$cell' is tied to constant $signal; constants must be tie cells"
        }
    } elseif {$cell ne "" && [regexp {^\s*end$} $line]} {
        foreach pin [dict get $ports $type] {
            if {$pin ni $supplies && $pin ni $connected} {
                lappend errors "pin '$pin' of '$cell' is unconnected"
            }
        }
        set cell ""
    }
}
if {[llength $errors]} {
    puts stderr [join $errors \n]
    exit 1
}

# supplies tied to the rails, appended to the module's own ports
setattr -mod -unset blackbox =A:blackbox
foreach supply $supplies rail $rails {
    select -assert-none $top/w:$supply $top/w:$rail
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
