# clock tree removal

# CTS always builds a tree of at least two buffer levels, even for these seven
# flops, and the delay it adds comes out of the 1.5 ns in which EN1 and EN2
# must settle. The port drives the seven clock pins directly instead: move every
# sink back onto the port net and delete the buffers and dummy loads.
set block [ord::get_db_block]
set clock_net [$block findNet clk]
if {$clock_net eq "NULL"} { error "untree: no net clk" }

# collect the tree buffers and their nets
set buffers {}
set tree_nets {}
set frontier [list $clock_net]
while {[llength $frontier] > 0} {
    set next {}
    foreach net $frontier {
        foreach iterm [$net getITerms] {
            if {![$iterm isInputSignal]} continue
            set inst [$iterm getInst]
            set master [[$inst getMaster] getName]
            if {[string match sky130_fd_sc_hd__clkinv* $master]} {
                error "untree: inverter [$inst getName] in the clock tree"
            }
            if {![string match sky130_fd_sc_hd__clkbuf_* $master]} continue
            lappend buffers $inst
            foreach pin [$inst getITerms] {
                if {[$pin isOutputSignal] && [$pin getNet] ne "NULL"} {
                    lappend next [$pin getNet]
                    lappend tree_nets [$pin getNet]
                }
            }
        }
    }
    set frontier $next
}

# move the sinks onto the port net
set sinks 0
foreach net $tree_nets {
    foreach iterm [$net getITerms] {
        if {[lsearch -exact $buffers [$iterm getInst]] >= 0} continue
        $iterm disconnect
        $iterm connect $clock_net
        incr sinks
    }
}

# delete the tree
foreach inst $buffers { odb::dbInst_destroy $inst }
foreach net $tree_nets { odb::dbNet_destroy $net }
puts "untree: removed [llength $buffers] clock buffers, $sinks sinks now on clk"
