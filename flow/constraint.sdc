current_design huisarcal_ctrl

# clock
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# strobe is ~clk & strobe_en, a clock forwarded to the comparator. It is timed as a generated clock on
# its port, so that comp counts from the strobe edge itself. The clock is combinational to keep the
# source latency from running through the strobe_en register.
create_generated_clock -name strobe -source [get_ports clk] -combinational -invert [get_ports strobe]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# port groups
set select_outputs [get_ports {sel_in[*] sel_p1[*] sel_p2[*] sel_n1[*] sel_n2[*] c0_* rst_top}]
set tap_outputs [get_ports {tap_p_n[*] tap_n[*]}]
set digital_outputs [get_ports {dout[*] dvalid cal_done cal_fail busy trim_p[*] trim_n[*]}]
set digital_inputs [get_ports {rst_n en start cal_req cal_warm cal_avg[*] mode[*] trim_start_p[*] trim_start_n[*]}]

# loads
set_load 0.012 $select_outputs
set_load 0.012 [get_ports strobe]
set_load 0.005 $tap_outputs
set_load 0.010 $digital_outputs
set_input_transition 0.2 [all_inputs]

# port budgets from the mean register clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# off-block logic on clk keeps 40% of the cycle on each side
# rst_n is expected to be released by a synchroniser on clk, so its recovery and removal are timed
# like any other input.
set digital_budget 25.0
set_input_delay {*}$outside -max $digital_budget $digital_inputs
set_input_delay {*}$outside -min 0.5 $digital_inputs
set_output_delay {*}$outside -max $digital_budget $digital_outputs
set_output_delay {*}$outside -min 0.0 $digital_outputs

# the capacitor array and the tap switches must settle within 20 ns of the launching edge
set analog_settle 20.0
set select_ports [get_ports {sel_in[*] sel_p1[*] sel_p2[*] sel_n1[*] sel_n2[*] c0_* tap_p_n[*] tap_n[*]}]
set_output_delay {*}$outside -max [expr {$clk_period - $analog_settle}] $select_ports
set_output_delay {*}$outside -min 0.0 $select_ports

# rst_top = ~(conv_q & rst_low_n) falls from the falling-edge register at the sampling instant and
# rises from the rising-edge register at the end of the decisions. Each edge is budgeted against its
# own clock edge.
set_output_delay {*}$outside -rise -max [expr {$clk_period - $analog_settle}] [get_ports rst_top]
set_output_delay {*}$outside -rise -min 0.0 [get_ports rst_top]
set_output_delay {*}$outside -clock_fall -fall -max [expr {$clk_period - $analog_settle}] -add_delay [get_ports rst_top]
set_output_delay {*}$outside -clock_fall -fall -min 0.0 -add_delay [get_ports rst_top]

# conv_q rises while rst_low_n is low and rst_low_n falls while conv_q is low, so rst_top never falls
# after a rising clock edge nor rises after a falling one.
set_false_path -rise_from [get_clocks clk] -fall_to [get_ports rst_top]
set_false_path -fall_from [get_clocks clk] -rise_to [get_ports rst_top]

# comp comes from the comparator's SR latch after the strobe edge (decision within 5 ns at the slow
# corner) and is read at the next rising edge of clk
set_input_delay -clock strobe -max 10.0 [get_ports comp]
set_input_delay -clock strobe -min 0.5 [get_ports comp]

# strobe gate
# strobe_en changes while clk is high, when the gate holds strobe low. It must settle before clk falls
# at the gate and must not change before clk has risen there, or strobe glitches. OpenSTA infers no
# clock gating check on a gate that drives only a port, so both are set as data checks on the gate.
proc strobe_gate_pins {} {
    set driver [pins_with_direction [get_pins -of_objects [get_nets strobe]] output]
    set inputs [pins_with_direction [get_pins -of_objects [get_cells -of_objects $driver]] input]
    while {[llength $inputs] == 1} {
        set driver [pins_with_direction [get_pins -of_objects [get_nets -of_objects $inputs]] output]
        set inputs [pins_with_direction [get_pins -of_objects [get_cells -of_objects $driver]] input]
    }
    set clock_pin {}
    set enable_pin {}
    foreach pin $inputs {
        set sources [lmap source [get_fanin -to $pin -startpoints_only -flat] {get_full_name $source}]
        if {$sources eq {clk}} { lappend clock_pin $pin } else { lappend enable_pin $pin }
    }
    if {[llength $clock_pin] != 1 || [llength $enable_pin] != 1} {
        error "strobe gate not found behind the strobe port"
    }
    return [list $clock_pin $enable_pin]
}

proc pins_with_direction {pins direction} {
    set found {}
    foreach pin $pins {
        if {[get_property $pin direction] eq $direction} { lappend found $pin }
    }
    return $found
}

lassign [strobe_gate_pins] gate_clock gate_enable
set_data_check -fall_from $gate_clock -to $gate_enable -setup 0.0
set_data_check -rise_from $gate_clock -to $gate_enable -hold 0.0

# Data checks are zero-cycle. The enable launched at a rising edge is compared with the falling edge
# half a cycle later and with the same rising edge.
set_multicycle_path -setup 1 -to $gate_enable
set_multicycle_path -hold -1 -to $gate_enable
