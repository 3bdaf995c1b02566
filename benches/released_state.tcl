control.rst_sync 3
control.count_delay 0
control.hold_count 32
control.hold_n 0
control.dll_start 0
control.tap_meta 4
control.tap_sync 4
control.clear_count 2
