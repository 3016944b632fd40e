# thorn_logic timing constraints, for the flow and its slow and fast corners
current_design thorn_logic

# REF from the reference's CMOS copy
set ref_period 20.0
create_clock -name REF -period $ref_period [get_ports ref_clk]

# DIV is bit 3 of seldiv's counter: high for counts 8 to N - 2, so 3 of 12 counts at N = 12,
# which gives the loss watcher's rising-to-falling paths their shortest time. From ACQUIRE on,
# the ring runs within the search's start window of N times REF (at most 5% fast), so DIV is
# timed at N = 12 with the ring 10% fast.
set ring_period [expr {$ref_period / 1.1 / 12}]
set div_period  [expr {12 * $ring_period}]
create_clock -name DIV -period $div_period -waveform [list [expr {8 * $ring_period}] [expr {11 * $ring_period}]] \
  [get_ports div_clk]

# In SEARCH the search's counter and the watchdog also run while the search tries the fast
# bands, up to the ring at 1974 MHz (ring bench fmax_mhz at ff, schematic, top band at the
# compliance edge). Their paths keep DIV's period there from a rising edge, and its low phase
# (9 of 12 counts) from a falling one.
set search_ring_ns [expr {1000.0 / 1974.0}]
set search_cells [get_cells {counter.div_count* counter.gate_last* counter.ack* ref_watch.quiet_periods* ref_watch.los_rise*}]
set_max_delay [expr {12 * $search_ring_ns}] -rise_from [get_clocks DIV] -to $search_cells
set_max_delay [expr {9 * $search_ring_ns}] -fall_from [get_clocks DIV] -to $search_cells

# The clock switch's legs carry REF and DIV to the logic clock, one leg at a time, so the two
# clocks behind the switch never launch and capture the same path. They are clocks of their own
# on the legs, not generated clocks: the flow times both corners in one session, where a generated
# clock's source latency mixes them, and that gave 482 false hold misses after the tree. Their
# latency counts from the leg, so the ports' budgets below leave room for the legs' insertion.
set ref_leg [get_pins -of_objects [get_nets clock_switch.ref_leg] -filter "direction == output"]
set div_leg [get_pins -of_objects [get_nets clock_switch.div_leg] -filter "direction == output"]
create_clock -name LOGIC_REF -period $ref_period $ref_leg
create_clock -name LOGIC_DIV -period $div_period -waveform [list [expr {8 * $ring_period}] [expr {11 * $ring_period}]] $div_leg
set_clock_groups -physically_exclusive -group LOGIC_REF -group LOGIC_DIV

# The register bus and the analog controls are REF's. While the logic runs on DIV the codes are
# frozen and the host is not served, so nothing is timed between REF and the logic on DIV.
set_false_path -from [get_clocks REF] -to [get_clocks LOGIC_DIV]
set_false_path -from [get_clocks LOGIC_DIV] -to [get_clocks REF]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Crossings, as the RTL lists its synchronisers. Each keeps a bound on its data path alone, half
# of DIV's period at the search's fastest ring, and no hold check.
set crossing_ns 3.0
set crossings [list \
  [get_cells {ref_watch.rise_sample* ref_watch.fall_sample*}] \
  [get_cells {ref_watch.sync_control.meta*}] \
  [get_cells {sync_watch.meta*}] \
  [get_cells {counter.sync_gate.meta*}] \
  [get_cells {counter.sync_ack.meta*}] \
  [get_cells {clock_switch.los_meta* clock_switch.div_en_meta* clock_switch.ref_en_meta*}]]
foreach endpoint $crossings {
  set_max_delay -ignore_clock_latency $crossing_ns -to $endpoint
  set_false_path -hold -to $endpoint
}

# The search's count crosses as a held bus, still from the acknowledge until the next gate
set_max_delay -ignore_clock_latency $crossing_ns -from [get_cells {counter.div_count*}] -to [get_cells {counter.count*}]
set_false_path -hold -from [get_cells {counter.div_count*}] -to [get_cells {counter.count*}]

# SIGN and LDET come from the detector's flops near REF's edge, asynchronous to the logic
# clock, and go straight to their synchroniser.
set_input_delay 0 -clock REF [get_ports {sign ldet}]
set_max_delay $crossing_ns -from [get_ports {sign ldet}] -to [get_cells {sync_pfd.meta*}]
set_false_path -hold -from [get_ports {sign ldet}]

# LOS clears the REF leg's enable at once, because a stopped REF would never clock it low.
# That clear is the loss itself, not a path that must meet REF's timing.
set_false_path -through [get_pins -of_objects [get_cells {clock_switch.ref_en$*}] -filter "name == RESET_B"]

# The reset is asserted asynchronously and released through each domain's own synchroniser.
# The clock switch's flops take it directly; a release that races REF's falling edge only
# delays the switch by one REF period, while the logic is still held by its own synchroniser.
set_input_delay 0 -clock REF [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# MISS changes as seldiv's window closes, while DIV is low
set_input_delay -clock DIV -clock_fall -max 1.0 [get_ports miss]
set_input_delay -clock DIV -clock_fall -min 0.1 [get_ports miss]

# The host's register bus, driven from REF's rising edge
set bus_in [get_ports {addr* wdata* we}]
set_input_delay -clock REF -max 5.0 $bus_in
set_input_delay -clock REF -min 0.5 $bus_in
set_output_delay -clock REF -max 5.0 [get_ports {rdata* locked cal_fail}]
set_output_delay -clock REF -min 0.0 [get_ports {rdata* locked cal_fail}]

# The analog codes change on the logic clock's falling edge and must settle before the window
# around REF's next rising edge opens.
set analog [get_ports {band* nsel* trim* inj_en acq cp_en preset_en preset* hold seldiv_rst_n}]
set_output_delay -clock REF -max 2.0 $analog
set_output_delay -clock REF -min 0.0 $analog

# BYPASS changes on REF's rising edge; the clock mux takes it on its own falling edge.
set_output_delay -clock REF -clock_fall -max 2.0 [get_ports bypass]
set_output_delay -clock REF -clock_fall -min 0.0 [get_ports bypass]

# LOS acts in the analog at once
set_output_delay -clock DIV -max 1.0 [get_ports los]
set_output_delay -clock DIV -min 0.0 [get_ports los]

# LOS also lets the divider out of RESET's hold at once, while the logic moves to DIV; that
# release is the loss itself, not a path that must meet REF's timing.
set_false_path -from [get_cells {ref_watch.los_rise* ref_watch.los_fall*}] -to [get_ports seldiv_rst_n]

# ports: the analog's CMOS copies drive the inputs, and each output drives an analog gate and
# its route
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
