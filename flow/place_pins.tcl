# ==============================================================================
# place_pins.tcl -- pins placed with the power grid
# ==============================================================================

# Pins placed here let the flow skip its global placement without pins, which
# is run only to place them. The layers are the platform's pin layers, whose
# variables this step does not see.
place_pins -hor_layers M4 -ver_layers M5
