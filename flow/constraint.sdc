# ----------------------------------------------------------------------------
# constraint.sdc : vaslo_logic at 25 MHz, register on ck fall
# ----------------------------------------------------------------------------

current_design vaslo_logic

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name ck -period 40.0 -waveform {0.0 20.0} [get_ports ck]
set_clock_uncertainty -setup 0.2  [get_clocks ck]
set_clock_uncertainty -hold  0.05 [get_clocks ck]

# ckd inverter of the clock driver (n 3 um, p 7.5 um)
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports ck]

# ----------------------------------------------------------------------------
# Drivers
# ----------------------------------------------------------------------------
# Each t[k] comes from a minimum NAND2 of its slice's SR latch.
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports {t[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2   -pin X [get_ports {tm sel[*] rst_n pd}]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# The comparators decide after ck rise and hold through ck fall, so t can
# move as early as the rise itself.
set_input_delay -clock ck -max 4.0 [get_ports {t[*]}]
set_input_delay -clock ck -min 0.0 [get_ports {t[*]}]

# Test mode controls, changed at ck rise
set_input_delay -clock ck -max 0.0 [get_ports {tm sel[*]}]
set_input_delay -clock ck -min 0.0 [get_ports {tm sel[*]}]

# A tester may also change TM and SEL at CK fall, which reaches this block up
# to 0.41 ns before ck, the clock driver's copy of CK, falls (sellead
# testbench, ss_1v62_m40). Their hold is therefore timed against ck fall
# from 0.45 ns before it, so the register still takes the old value.
set_input_delay -clock ck -clock_fall -min -0.45 -add_delay [get_ports {tm sel[*]}]

# rst_n is asynchronous to ck. Its path to the register's reset pins is
# bounded at a quarter period instead of timed against ck, and has no removal
# check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# pd is asynchronous to ck as well, bounded the same way.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# pd and rst_n reach wake through gates alone, and wake's output delay below
# is taken off their bound, so that bound is raised by the same 10 ns.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {pd rst_n}] -to [get_ports wake]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# The controller takes D at the ck rise after the register's fall, 20 ns
# later, and half of that is left to its own input logic and the wire.
set_output_delay -clock ck -max 10.0 [get_ports {d[*] rdy wake}]
set_output_delay -clock ck -min 0.0  [get_ports {d[*] rdy wake}]

# One kit gate input at the controller, or the bias's one inverter for wake,
# and up to about 300 um of wire
set_load 0.05 [get_ports {d[*] rdy wake}]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
