control.rst_sync 3
control.count_delay 0
control.hold_n 1
control.tap_meta 4
control.tap_sync 4
control.clear_count 2
