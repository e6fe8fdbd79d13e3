# Yosys synthesis of the wake sequencer to sky130_fd_sc_hd cells (yosys -c)

yosys -import

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "synth_sequencer: PDK_ROOT is not set"
    exit 1
}
set liberty [setting SEQUENCER_LIBERTY \
    $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib]
set rtl [setting SEQUENCER_RTL rtl/wake_sequencer.sv]
set netlist [setting SEQUENCER_NETLIST build/sequencer/wake_sequencer.v]
set report [file rootname $netlist].stat.txt

foreach input [list $liberty $rtl] {
    if {![file readable $input]} {
        puts stderr "synth_sequencer: cannot read $input"
        exit 1
    }
}

# abc can hang on a long TMPDIR
set ::env(TMPDIR) /tmp

# Read and map
read_slang $rtl
synth -top wake_sequencer -flatten
dfflibmap -liberty $liberty
opt -purge

# The lpflow cells belong to power-domain designs and stay out of the stock
# flow. nor2b is kept out because, used as the clock gate, its inverter on B_N
# would toggle at the clock rate all through sleep (about 90 nA at ff, 85 C,
# against well under 1 nA for and2 or and2b).
abc -liberty $liberty \
    -dont_use sky130_fd_sc_hd__lpflow_* \
    -dont_use sky130_fd_sc_hd__probe_* \
    -dont_use sky130_fd_sc_hd__nor2b_*
opt_clean -purge

# Checks on the mapped netlist
read_liberty -lib -ignore_miss_dir $liberty
select -assert-none t:\$*
select -assert-none t:*__dlclkp* t:*__sdlclkp* t:*__dlx* t:*__dlr*

# One and2 or and2b between the clk port and the CLK pin of every flop, with
# clk on a true input so that no inverter inside the gate toggles in sleep
select -set flops t:sky130_fd_sc_hd__df*
select -set clock_gate w:clk %co1 t:* %i
select -assert-count 1 @clock_gate
select -assert-count 1 @clock_gate t:sky130_fd_sc_hd__and2_* t:sky130_fd_sc_hd__and2b_* %u %i
select -assert-none w:clk {%co1:+[A_N]} @clock_gate %i
select -set clock_gated @clock_gate {%co1:+[X]} w:* %i
select -assert-count 1 @clock_gated
select -assert-none @clock_gated {%co1:-[CLK]} @clock_gated %d
select -assert-none @flops @clock_gated {%co1:+[CLK]} %d
select -assert-none @clock_gated {%co1:+[CLK]} t:* %i @flops %d

# Reports and netlist
file mkdir [file dirname $netlist]
tee -q -o $report stat -liberty $liberty
write_verilog -noattr -noexpr $netlist
