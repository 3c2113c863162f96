# ============================================================================
# blendt_ctrl.sdc    Timing constraints of the calibration logic
# ============================================================================
# Units are those of the ASAP7 libraries: ps and fF.

current_design blendt_ctrl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
set refclk_period 4000.0
set fbclk_period  1666.7

create_clock -name REFCLK -period $refclk_period [get_ports refclk]
create_clock -name FBCLK  -period $fbclk_period  [get_ports fbclk]

# FBCLK is declared at the highest rate it reaches during the band search
# (600 MHz), not at its locked rate.

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set bus_inputs     [get_ports {address[*] write_enable write_data[*]}]
set status_outputs [get_ports {read_data[*] locked cal_fail}]
set analog_outputs [get_ports {pdn hold pumpen long_reset band[*] trim[*] divsel[*]}]

# drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $bus_inputs
set_input_transition 20 [get_ports {refclk fbclk late reset_n}]
set_load 5  $status_outputs
set_load 10 $analog_outputs

# The SoC drives the bus from its REFCLK registers within half a cycle and
# captures read_data a quarter of a cycle before the next edge.
set_input_delay  -clock REFCLK -max 2000 $bus_inputs
set_input_delay  -clock REFCLK -min 50   $bus_inputs
set_output_delay -clock REFCLK -max 1000 $status_outputs
set_output_delay -clock REFCLK -min 0    $status_outputs

# The arbiter settles LATE within a quarter of a REFCLK cycle of the rising
# edge and holds it while REFCLK is low, so the falling edge samples it.
set_input_delay -clock REFCLK -max 1000 [get_ports late]
set_input_delay -clock REFCLK -min 0    [get_ports late]

# analog controls, settled within half a REFCLK cycle
set_output_delay -clock REFCLK -max 2000 $analog_outputs
set_output_delay -clock REFCLK -min 0    $analog_outputs

# ----------------------------------------------------------------------------
# Exceptions
# ----------------------------------------------------------------------------
# reset_n reaches only the asynchronous clears of the two reset
# synchronisers, whose release is retimed on each clock. It gets an input
# delay only so that every input is constrained.
set_input_delay -clock REFCLK 0 [get_ports reset_n]
set_false_path -from [get_ports reset_n]

# Gray counter into the first REFCLK synchroniser flops. The two clocks are
# not put in asynchronous groups, because OpenSTA then skips the pair's
# exceptions too. The bits must arrive within one FBCLK period of each other,
# else a sample can tear into a count far from 128, so the path is bounded
# from edge to edge without clock latency, and its hold check between
# unrelated edges is dropped.
set gray_capture [get_pins -of_objects [get_cells frequency.gray_meta*] -filter "direction == input && name == D"]
set_max_delay $fbclk_period -ignore_clock_latency -from [get_clocks FBCLK] -to $gray_capture
set_false_path -hold -from [get_clocks FBCLK] -to $gray_capture
