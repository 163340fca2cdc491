# ------------------------------------------------------------------------------
# kits/sky130.py
# SkyWater SKY130 kit data
# ------------------------------------------------------------------------------

from . import Bounds, Corner

NAME       = "sky130"
TITLE      = "SKY130"
PDK_FOLDER = "sky130A"
NMOS       = "sky130_fd_pr__nfet_01v8"
PMOS       = "sky130_fd_pr__pfet_01v8"
PMOS_LVT   = "sky130_fd_pr__pfet_01v8_lvt"
VDD        = 1.8

# Device bounds in um
BOUNDS = Bounds(w_min=0.42, w_max=20.0, l_min=0.15, l_max=4.0)

# The low-threshold PMOS has no model under this length
LVT_L_MIN = 0.35

# Model library, relative to $PDK_ROOT
MODEL_LIBRARY = f"{PDK_FOLDER}/libs.tech/combined/sky130.lib.spice"

# Corners; the last field is the locked corner_id, by which a deck picks
# the trim code stored for its process corner
CORNERS = {
    "tt": Corner("tt", 1.80,  25.0, "tt", "typical", 0),
    "ss": Corner("ss", 1.60, 100.0, "ss", "high R, high C", 1),
    "ff": Corner("ff", 1.95, -40.0, "ff", "low R, low C", 2),
}
