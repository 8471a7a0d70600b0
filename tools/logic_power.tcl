read_liberty $::env(LOGIC_LIBERTY)
read_verilog $::env(LOGIC_NETLIST)
link_design $::env(LOGIC_TOP)

# CLOCKS
# LOGIC_CLOCKS holds "name port period_ns" triples separated by semicolons
set groups {}
foreach clock [split $::env(LOGIC_CLOCKS) ";"] {
    lassign $clock name port period
    create_clock -name $name -period $period [get_ports $port]
    lappend groups -group $name
}
if {[llength $groups] > 2} {
    set_clock_groups -asynchronous {*}$groups
}

read_vcd -scope $::env(LOGIC_SCOPE) $::env(LOGIC_VCD)
report_power -digits 6
