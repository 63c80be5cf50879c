# Nepramp channel control constraints

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Constrain the code pins
# The code is written between edges and is settled by mid-period.
set code_ports [get_ports {code[*]}]
set_input_delay -clock clk -max 50.0 $code_ports
set_input_delay -clock clk -min 10.0 $code_ports

# Constrain run and busy from the clock generator
# run rises at least 2.6 ns after clk (clkgen bench at ff_cold and ff_hot, 1.98 V: 2.69 ns), and busy within
# 0.1 ns of it (func at every corner: at least 2.97 ns after clk). After code 111
# fires, busy falls by 95.5 ns and run by 98 ns (func at ss_hot: 94.8 and 97.6 ns, the channel's rows run_fall
# and busy_fall hold every corner to these). Later than that is a lost fire, which the logic samples on purpose.
set_input_delay -clock clk -max 98.0 [get_ports run]
set_input_delay -clock clk -min 2.6 [get_ports run]
set_input_delay -clock clk -max 95.5 [get_ports busy]
set_input_delay -clock clk -min 2.6 [get_ports busy]

# Cut the asynchronous inputs
# bias_ok enters through bias_sync. Reset release reaches the counter through reset_sync,
# and every other register comes out of reset while arm is still low.
set_false_path -from [get_ports {bias_ok rst_n}]

# Load the DAC decoders and the clock generator
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Find the gate that joins clk and busy into register B's load clock
# Buffers and inverters that the flow adds are walked through, so the gate is found at every step.
proc gate_loads {net} {
    set found {}
    if {[llength $net] == 0 || $net eq "NULL"} { return $found }
    foreach load [get_pins -of_objects $net -filter "direction == input"] {
        set cell [get_cells -of_objects $load]
        set cell_outputs [get_pins -of_objects $cell -filter "direction == output"]
        if {[llength [get_pins -of_objects $cell -filter "direction == input"]] == 1 && [llength $cell_outputs] == 1} {
            # Dummy loads of the clock tree have no output net
            set next [get_nets -quiet -of_objects $cell_outputs]
            set found [concat $found [gate_loads $next]]
        } else {
            lappend found $load
        }
    }
    return $found
}

proc load_clock_pin {} {
    foreach load [gate_loads [get_nets busy]] {
        set output [get_pins -of_objects [get_cells -of_objects $load] -filter "direction == output"]
        if {[llength $output] != 1} { continue }
        foreach sink [gate_loads [get_nets -of_objects $output]] {
            if {[string match CLK* [get_property $sink lib_pin_name]]} { return $output }
        }
    }
    error "no gate joins clk and busy"
}

# Declare register B's load clock, NOT(clk OR busy)
set load_pin [load_clock_pin]
set invert {}
if {[string match *nor* [get_property [get_cells -of_objects $load_pin] ref_name]]} { set invert -invert }
create_generated_clock -name load_clk -source [get_ports clk] -combinational {*}$invert $load_pin
