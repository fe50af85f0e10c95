# Test input of tests/test_datasheet.py: rows of a trimmed limits file.

kind = "models"

[[spec]]
name   = "boost_max"
figure = "ctle.boost_max_db"
min    = 6.0
unit   = "dB"
about  = "CTLE boost at 6 GHz, highest code"

[[spec]]
name   = "residual"
figure = "offset.residual_mv"
max    = 8
unit   = "mV"
about  = "Slicer offset after trim"

[[spec]]
name    = "fext"
figure  = "channel.long_fext_db"
min     = -35.0
unit    = "dB"
about   = "Far-end coupling, long channel"
corners = ["tt"]
reason  = "a board model"

[[spec]]
name    = "flow_period"
figure  = "flow.period_ns"
max     = 1.3334
unit    = "ns"
about   = "Controller clock period constrained in the flow"
corners = ["tt"]
reason  = "the flow times its own corners"
