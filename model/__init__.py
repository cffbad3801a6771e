# ==============================================================================
# __init__.py    Python model of the Mekband filter
# ==============================================================================
from model.cascade import GRID, SECTIONS, FilterModel
from model.law import BankLaw, GmLaw, ModelError, fit_bank_law, fit_gm_law, thermal_voltage
from model.parameters import build, load

__all__ = ["GRID", "SECTIONS", "BankLaw", "FilterModel", "GmLaw", "ModelError", "build", "fit_bank_law",
           "fit_gm_law", "load", "thermal_voltage"]
