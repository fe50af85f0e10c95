# Test input of tests/test_datasheet.py: a trimmed configuration.

include = "tests/cases/datasheet_limits.toml"

[[spec]]
name    = "raw_sigma"
figure  = "offset.raw_sigma_mv"
unit    = "mV"
about   = "Slicer offset before trim, sigma"
stretch = true

[[spec]]
name    = "margin"
figure  = "blocks.timing_margin_ui"
min     = 0.15
unit    = "UI"
about   = "Timing margin at 1e-12, model estimate"
stretch = true

[[spec]]
name   = "train_long"
figure = "blocks.train_long_us"
max    = 40
unit   = "us"
about  = "Calibration and adaptation time, long channel"
