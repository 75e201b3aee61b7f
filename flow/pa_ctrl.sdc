current_design pa_ctrl

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# MICROCONTROLLER INTERFACE
# en_req, range_req and rst_n are launched by the microcontroller's registers on this
# clock, so a quarter of the period is left for its clock-to-output time and the wire.
# en, range_hi and ramp cross the macro to the amplifier's pins, and a fifth of the period
# is kept for that route.
set_input_delay [expr {0.25 * $clk_period}] -clock clk [get_ports {en_req range_req rst_n}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {en range_hi ramp}]
