# a project configuration with one row of its own beside the locked ones
include = "datasheet_limits.toml"

[[spec]]
name = "wake_kept"
figure = "wake_kept.startup_ns"
max = 40
unit = "ns"
about = "Start-up from the kept state"
