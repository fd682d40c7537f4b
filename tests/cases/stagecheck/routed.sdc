# Written by hand for tests/test_block_stagecheck.py
set_driving_cell -lib_cell inv -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {a}]
set_load -pin_load 0.0050 [get_ports {y}]
