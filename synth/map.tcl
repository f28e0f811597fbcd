# Synchronizer mapping

# Take the library and netlist paths from OXSYNCSHEET_LIBERTY and OXSYNCSHEET_NETLIST.
# Run with TMPDIR=/tmp, because abc can hang where TERM is unset and TMPDIR is long.
set liberty $::env(OXSYNCSHEET_LIBERTY)
set netlist $::env(OXSYNCSHEET_NETLIST)
set here [file dirname [file normalize [info script]]]

# Disable the SCL cache, because ABC cannot convert a library that holds only
# flip-flops and warns on every run. Yosys then reads the Liberty as it stands.
yosys libcache -scl -disable

# read library and RTL
yosys read_liberty -lib $liberty
yosys read_verilog [file join $here sync2.v]

# map onto the library cells
yosys synth -top oxsyncsheet_sync2_rtl
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean

# report and keep the netlist
yosys stat -liberty $liberty
yosys write_json $netlist
