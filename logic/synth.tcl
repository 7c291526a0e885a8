# =============================================================================
# synth.tcl    Yosys synthesis of kls_ctrl to sky130_fd_sc_hd
# =============================================================================

yosys -import

if {$argc != 3} {
    puts stderr "usage: yosys -c logic/synth.tcl -- RTL LIBERTY NETLIST"
    exit 1
}
lassign $argv rtl liberty netlist
foreach path [list $rtl $liberty] {
    if {![file isfile $path]} {
        puts stderr "synth.tcl: no such file: $path"
        exit 1
    }
}

# -----------------------------------------------------------------------------
# Elaboration and generic synthesis
# -----------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang $rtl
synth -top kls_ctrl -flatten

# -----------------------------------------------------------------------------
# Mapping to the typical library
# -----------------------------------------------------------------------------

# The low-power isolation and probe cells need extra rails or are meant for
# debug, so keep them out of plain logic.
set excluded {-dont_use *lpflow* -dont_use *probe*}

dfflibmap -liberty $liberty {*}$excluded
abc -liberty $liberty {*}$excluded

# A constant left in the netlist is driven by a tie cell, because the SPICE
# step refuses a pin tied straight to a rail.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $netlist
