# ------------------------------------------------------------------------------
# kits/sg13g2.py
# IHP SG13G2 kit data
# ------------------------------------------------------------------------------

from . import Bounds, Corner

NAME       = "ihp-sg13g2"
TITLE      = "SG13G2"
PDK_FOLDER = "ihp-sg13g2"
NMOS       = "sg13_lv_nmos"
PMOS       = "sg13_lv_pmos"
PMOS_LVT   = "sg13_lv_pmos"    # no low-threshold core PMOS in the kit
VDD        = 1.2

# Device bounds in um
BOUNDS = Bounds(w_min=0.15, w_max=20.0, l_min=0.13, l_max=4.0)
LVT_L_MIN = 0.13

# Model library, relative to $PDK_ROOT
MODEL_LIBRARY = f"{PDK_FOLDER}/libs.tech/ngspice/models/cornerMOSlv.lib"

# Corners; the last field is the locked corner_id, by which a deck picks
# the trim code stored for its process corner
CORNERS = {
    "tt": Corner("tt", 1.20,  25.0, "mos_tt", "typical", 0),
    "ss": Corner("ss", 1.08, 125.0, "mos_ss", "wcs R, wcs C", 1),
    "ff": Corner("ff", 1.32, -40.0, "mos_ff", "bcs R, bcs C", 2),
}
