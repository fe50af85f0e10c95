# ==============================================================================
# __init__.py -- behavioural model of the Havrix receiver slice
# ==============================================================================

from model.choose import choose_ctle, choose_dly, choose_odt, choose_vref
from model.estimate import dfe_report, eye, margin
from model.inputs import ModelError, load
from model.prbs import prbs7
from model.training import train

__all__ = ["ModelError", "choose_ctle", "choose_dly", "choose_odt", "choose_vref", "dfe_report", "eye", "load",
           "margin", "prbs7", "train"]
