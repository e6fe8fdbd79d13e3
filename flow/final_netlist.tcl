# Routed sequencer: check its clock gate, then write its netlist with every cell

read_db $::env(RESULTS)/6_final.odb
set block [ord::get_db_block]

proc fail {message} {
    puts "clock gate: error: $message"
    exit 1
}

# Walk the clock through buffers, counting the gates on the way. There must be exactly one, an and2 or and2b
# with clk on a true input, before the CLK pin of every flop.
proc walk {net gates} {
    if {$net eq "NULL"} return
    foreach iterm [$net getITerms] {
        if {[$iterm getIoType] ne "INPUT"} continue
        set inst [$iterm getInst]
        set cell [[$inst getMaster] getName]
        set pin [[$iterm getMTerm] getName]
        if {[string match *__diode_* $cell]} continue
        if {$pin eq "CLK"} {
            set ::reached([$inst getName]) $gates
            continue
        }
        if {[regexp {__(clk)?buf_|__clkdlybuf} $cell]} {
            walk [[$inst findITerm X] getNet] $gates
            continue
        }
        if {![regexp {__and2b?_[0-9]+$} $cell] || $pin eq "A_N"} {
            fail "clk reaches [$inst getName] ($cell) on $pin"
        }
        if {$gates > 0} { fail "a second gate [$inst getName] ($cell) on the clock" }
        lappend ::gate_cells "[$inst getName] ($cell)"
        walk [[$inst findITerm X] getNet] [expr {$gates + 1}]
    }
}

set ::gate_cells {}
set port [$block findBTerm clk]
if {$port eq "NULL"} { fail "no port clk" }
walk [$port getNet] 0
if {[llength $::gate_cells] != 1} { fail "[llength $::gate_cells] gates on the clock" }

set flops 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] findMTerm CLK] eq "NULL"} continue
    incr flops
    set name [$inst getName]
    if {![info exists ::reached($name)]} { fail "$name is not clocked from clk" }
    if {$::reached($name) != 1} { fail "$name sees $::reached($name) gates from clk" }
}
puts "clock gate: $flops flops behind one gate, [lindex $::gate_cells 0]"

# The stock netlist leaves out the physical cells, which the SPICE subcircuit keeps
write_verilog $::env(NETLIST)
