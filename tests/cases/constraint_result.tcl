generated {no, a made-up constraint result read by tests/constraint.test}
cell sky130_fd_sc_hd__dfxtp_1
load 5e-16
trials 0
decks 0
status complete
failures {}
held_out {}
left_out {}
constraints {D_setup {pin D related CLK timing_type setup_rising related_index {1e-11 5e-10 1.5e-09} constrained_index {1e-11 5e-10 1.5e-09} searches {} rise_constraint {{5e-11 6e-11 7e-11} {-2.5e-11 1e-11 2e-11} {-4e-11 3e-12 1.25e-10}} fall_constraint {{1e-10 2e-10 3e-10} {1.1e-10 2.1e-10 3.1e-10} {1.2e-10 2.2e-10 3.2e-10}}} D_hold {pin D related CLK timing_type hold_rising related_index {1e-11 5e-10 1.5e-09} constrained_index {1e-11 5e-10 1.5e-09} searches {} rise_constraint {{-3e-11 -4e-11 -5e-11} {1e-11 0 -1e-11} {2e-11 1e-11 0}} fall_constraint {{-6e-11 -7e-11 -8e-11} {-1e-11 -2e-11 -3e-11} {0 -1e-11 -2e-11}}}}
