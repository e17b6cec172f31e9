# ==============================================================================
# map.tcl : Yosys mapping of the shift register
# ==============================================================================

# Run as: yosys -q -l LOG -c synth/map.tcl, with the settings below in the
# environment. The paths stage sets them from the merged library.

foreach name {EXALT_LIBERTY EXALT_SOURCE EXALT_NETLIST EXALT_DEFINES EXALT_ABC} {
    if {![info exists ::env($name)]} {
        error "map.tcl: $name is not set"
    }
}
set liberty $::env(EXALT_LIBERTY)
set source  $::env(EXALT_SOURCE)
set netlist $::env(EXALT_NETLIST)

set defines {}
foreach define $::env(EXALT_DEFINES) {
    lappend defines -D$define
}

# ------------------------------------------------------------------------------
# Read
# ------------------------------------------------------------------------------

yosys read_liberty -lib $liberty
yosys read_verilog {*}$defines $source
yosys hierarchy -check -top shift_register

# ------------------------------------------------------------------------------
# Map
# ------------------------------------------------------------------------------

yosys synth -top shift_register -flatten
yosys dfflibmap -liberty $liberty

# ABC stops with "Library with only 1 cell classes cannot be used" and Yosys
# then warns, so it runs only when the library has two combinational cells.
# Any generic gate left behind fails the assertion below instead.
if {$::env(EXALT_ABC)} {
    yosys abc -liberty $liberty
}

# Split buses, so no alias is written as an assign of concatenations, which
# the deck writer does not read.
yosys splitnets -ports
yosys opt_clean -purge
yosys select -assert-none {t:$*}
yosys check -assert

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist
