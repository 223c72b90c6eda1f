current_design jacova_logic

# CLOCKS
create_clock -name ck250 -period 4.0 -waveform {0 2.0} [get_ports ck250]
create_clock -name ck125 -period 8.0 -waveform {0 4.0} [get_ports ck125]
create_clock -name ckasync -period 10.618034 -waveform {0 5.309017} [get_ports ckasync]

# The duty-cycle monitor samples on a clock unrelated to the others. Its count crosses to ck125
# by a request and acknowledge handshake, and the count is stable while request is up.
set_clock_groups -asynchronous -group {ck250 ck125} -group {ckasync}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DEMUX4 OUTPUTS
# Earliest and latest q transition after the CK250 pin's rising mid-supply crossing, over every
# q line after the first 30 ns, from the lane bench waves of the whole CI run of commit f957954
# at tt, ss_hot, ss_cold, ff_hot and ff_cold (flow/input_delay.py: 1.4539 ns at ff_cold, 2.5505 ns
# at ss_hot), rounded outwards to the picosecond.
set q_ports [get_ports {q_e_up* q_e_mid* q_e_lo* q_e_err* q_o_up* q_o_mid* q_o_lo*}]
set_input_delay -clock ck250 -min 1.453 $q_ports
set_input_delay -clock ck250 -max 2.551 $q_ports

# OTHER PORTS
# The register port comes from a host on ck125, with a fifth of the period for its clock-to-q and wiring.
set_input_delay -clock ck125 1.6 [get_ports {reg_write reg_address* reg_write_data*}]

# dcm_q is a slicer's SR latch output, settled 0.4 ns after its clock, plus the clock buffer ahead of it.
set_input_delay -clock ckasync -min 0.0 [get_ports dcm_q]
set_input_delay -clock ckasync -max 1.0 [get_ports dcm_q]

# Reset asserts asynchronously and every domain releases it through its own synchroniser, so no
# path from rst_n is timed.
set_input_delay -clock ck125 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Every output is registered on ck125, and a fifth of the period is left for the wiring and the
# analog side's buffers.
set_output_delay -clock ck125 1.6 [all_outputs]

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
