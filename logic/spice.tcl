# =============================================================================
# spice.tcl    gate-level netlist to a kit-cell SPICE subcircuit
# =============================================================================

yosys -import

proc fail {message} {
    puts stderr "spice.tcl: $message"
    exit 1
}

if {$argc != 6} {
    puts stderr "usage: yosys -c logic/spice.tcl -- NETLIST TOP KIT_SPICE LIBERTY SOURCE OUTPUT"
    exit 1
}
lassign $argv netlist top kit liberty source output
foreach path [list $netlist $kit $liberty] {
    if {![file isfile $path]} { fail "no such file: $path" }
}

set supplies {VGND vss VNB vss VPB vdd VPWR vdd}
set library  [file rootname [file tail $kit]]

# -----------------------------------------------------------------------------
# Kit cells
# -----------------------------------------------------------------------------

# Some .subckt lines of the kit wrap, so continuation lines are joined first.
set handle [open $kit]
set text [string map {"\n+" " "} [read $handle]]
close $handle

set cells [dict create]
foreach line [split $text "\n"] {
    if {![regexp -nocase {^\.subckt\s} $line]} continue
    set words [regexp -inline -all {\S+} $line]
    set pins {}
    foreach word [lrange $words 2 end] {
        if {[string first = $word] < 0} { lappend pins $word }
    }
    dict set cells [lindex $words 1] $pins
}
if {![dict size $cells]} { fail "no .subckt in $kit" }

# Pin directions come from the Liberty view, since the .subckt line has none.
read_liberty -lib $liberty
set outputs [dict create]
dict for {cell pins} $cells {
    set found [tee -q -s result.string select -list =$cell/o:*]
    foreach entry [split $found "\n"] {
        if {[string first / $entry] > 0} {
            dict lappend outputs $cell [lindex [split $entry /] end]
        }
    }
}
design -reset

# Each kit cell becomes a blackbox whose ports follow its .subckt line, which
# is the order that write_spice gives each instance.
set blackboxes [file rootname $output].cells.v
set handle [open $blackboxes w]
dict for {cell pins} $cells {
    puts $handle "(* blackbox *) module $cell ([join $pins {, }]);"
    foreach pin $pins {
        if {[dict exists $supplies $pin]} {
            puts $handle "  inout $pin;"
        } elseif {[dict exists $outputs $cell] && $pin in [dict get $outputs $cell]} {
            puts $handle "  output $pin;"
        } else {
            puts $handle "  input $pin;"
        }
    }
    puts $handle "endmodule"
}
close $handle

# -----------------------------------------------------------------------------
# Netlist and supplies
# -----------------------------------------------------------------------------

read_verilog -lib $blackboxes
file delete $blackboxes
read_verilog $netlist
hierarchy -check -top $top
check -assert

set ties {}
dict for {cell pins} $cells {
    set found [tee -q -s result.string select -list $top/t:$cell]
    foreach entry [split $found "\n"] {
        if {[string first / $entry] < 0} continue
        foreach pin $pins {
            if {[dict exists $supplies $pin]} {
                lappend ties [lindex [split $entry /] end] $pin [dict get $supplies $pin]
            }
        }
    }
}

yosys cd $top
add -input vdd 1
add -input vss 1
foreach {instance pin net} $ties {
    connect -port $instance $pin $net
}
yosys cd ..

# Bus ports become one port a bit, named addr0 and not addr.0.
splitnets -ports -format ""
setattr -mod -unset top $top

# -----------------------------------------------------------------------------
# SPICE
# -----------------------------------------------------------------------------

set body [file rootname $output].body.sp
write_spice -neg CONSTANT_0 -pos CONSTANT_1 -buf JUMPER -nc_prefix open_ $body
set handle [open $body]
set lines [split [read $handle] "\n"]
close $handle
file delete $body

# An unused output (such as the spare pin of conb_1) may stay open. A constant,
# an open input or a port joined straight to another would need a source or a
# jumper, which the subcircuit must not hold.
set kept {}
foreach line $lines {
    if {$line eq "" || [string index $line 0] eq "*"} continue
    set words [regexp -inline -all {\S+} $line]
    set cell [lindex $words end]
    if {$cell eq "JUMPER"} {
        lassign $words - from to
        if {[string match open_* $from] || $from in {CONSTANT_0 CONSTANT_1}} {
            fail "$netlist: $to is driven by a constant or an undefined value"
        }
        fail "$netlist: $to is joined straight to $from"
    }
    if {[string index $line 0] eq "X"} {
        foreach net [lrange $words 1 end-1] pin [dict get $cells $cell] {
            if {$net in {CONSTANT_0 CONSTANT_1}} {
                fail "$netlist: pin $pin of a $cell is tied to a constant"
            }
            if {[string match open_* $net] && !($pin in [dict get $outputs $cell])} {
                fail "$netlist: input pin $pin of a $cell is open"
            }
        }
    }
    lappend kept $line
}

set rule "* [string repeat = 77]"
set handle [open $output w]
puts $handle $rule
puts $handle "* [file tail $output]    $top synthesised to $library cells"
puts $handle $rule
puts $handle "* Generated from $source by Yosys write_spice in logic/spice.tcl."
puts $handle "* Edit the source and rebuild, never this file."
puts $handle ""
puts $handle [join $kept "\n"]
close $handle
