# ------------------------------------------------------------------------------
# sizing/devices.py
# Single-device figures per corner from ngspice
# ------------------------------------------------------------------------------

from pathlib import Path

from .. import kits, sizes, spice

# Test device in um
WIDTH     = 1.0
LENGTH    = 0.15
DIFFUSION = 0.29

# Threshold at a constant current of VTH_CURRENT * W / L (A, V)
VTH_CURRENT = 1e-7
VTH_VDS     = 0.05
SWEEP_STEP  = 1e-3

# The low-threshold PMOS of the line sense is measured at its own least length
#   polarity    tag  source and bulk  sign  kit device
POLARITIES = (
    ("nfet",     "n", "0",   1,  "NMOS"),
    ("pfet",     "p", "vdd", -1, "PMOS"),
    ("pfet_lvt", "l", "vdd", -1, "PMOS_LVT"),
)

# Printed figure, reported name and scale to the reported unit
FIGURES = {
    "idsat":   ("idsat_ua_per_um",  1e6 / WIDTH),
    "stack":   ("stack_ratio",      1.0),
    "vth":     ("vth_v",            1.0),
    "vdsat":   ("vdsat_v",          1.0),
    "cgate":   ("cgate_ff_per_um",  1e15 / WIDTH),
    "cdrain":  ("cdrain_ff_per_um", 1e15 / WIDTH),
}


def length(kit, polarity):
    return kit.LVT_L_MIN if polarity == "pfet_lvt" else LENGTH


def _geometry(width=WIDTH, length=LENGTH):
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return (f"w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def _inner(instance, model):
    # The sky130 devices are subcircuits around one BSIM4 instance
    return f"@m.{instance}.m{model}"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(kit_name, corner_name):
    kit = kits.load(kit_name)
    models = spice.header(kit_name, corner_name)
    corner = kit.CORNERS[corner_name]
    lines = [f"* {kit.NAME} {corner_name}: single-device figures",
             models,
             "Vdd vdd 0 {vdd}"]
    control = ["op"]
    sweeps = []
    for polarity, tag, rail, sign, device in POLARITIES:
        model = getattr(kit, device)
        geometry = _geometry(length=length(kit, polarity))
        on = "{vdd}" if sign > 0 else "{-vdd}"
        half = "{vdd/2}" if sign > 0 else "{-vdd/2}"
        lines += [
            "",
            f"* {polarity}: saturation and two-high stack",
            f"Vd{tag}sat d{tag}sat {rail} {on}",
            f"Vg{tag}sat g{tag}sat {rail} {on}",
            f"X{tag}sat d{tag}sat g{tag}sat {rail} {rail} {model} {geometry}",
            f"Vd{tag}stk d{tag}stk {rail} {on}",
            f"X{tag}top d{tag}stk g{tag}sat m{tag}stk {rail} {model} {geometry}",
            f"X{tag}bot m{tag}stk g{tag}sat {rail} {rail} {model} {geometry}",
            "",
            f"* {polarity}: threshold sweep",
            f"Vd{tag}vt d{tag}vt {rail} {sign * VTH_VDS:g}",
            f"Vg{tag}vt g{tag}vt {rail} 0",
            f"X{tag}vt d{tag}vt g{tag}vt {rail} {rail} {model} {geometry}",
            "",
            f"* {polarity}: gate on with the channel shorted, drain off at half supply",
            f"Vg{tag}cg g{tag}cg {rail} {on}",
            f"X{tag}cg {rail} g{tag}cg {rail} {rail} {model} {geometry}",
            f"Vd{tag}cd d{tag}cd {rail} {half}",
            f"X{tag}cd d{tag}cd {rail} {rail} {rail} {model} {geometry}",
        ]

        # The op-point cgg and cdd of BSIM4 are intrinsic only, so the overlap and
        # junction capacitances are added to give what a driving net sees.
        saturated = _inner(f"x{tag}sat", model)
        gate = _inner(f"x{tag}cg", model)
        drain = _inner(f"x{tag}cd", model)
        control += [
            f"let idsat_{tag} = abs(i(vd{tag}sat))",
            f"let stack_{tag} = abs(i(vd{tag}stk)) / idsat_{tag}",
            f"let vdsat_{tag} = abs({saturated}[vdsat])",
            f"let cgate_{tag} = {gate}[cgg] + {gate}[cgso] + {gate}[cgdo] + {gate}[cgbo]",
            f"let cdrain_{tag} = {drain}[cdd] + {drain}[cgdo] + {drain}[capbd]",
            f"print idsat_{tag} stack_{tag} vdsat_{tag} cgate_{tag} cdrain_{tag}",
        ]

        threshold = VTH_CURRENT * WIDTH / length(kit, polarity)
        sweeps += [
            f"dc vg{tag}vt 0 {sign * corner.vdd:g} {sign * SWEEP_STEP:g}",
            f"let ivt_{tag} = abs(i(vd{tag}vt))",
            f"meas dc vth_{tag} when ivt_{tag}={threshold:.6e} cross=1",
        ]

    lines += ["", ".control", *control, *sweeps, ".endc", ".end", ""]
    return "\n".join(lines)


def expected():
    return tuple(f"{name}_{tag}" for _, tag, *_ in POLARITIES for name in FIGURES)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def device_data(kit, corners=None, workers=None, folder=None):
    kit_module = kits.load(kit)
    corners = list(kit_module.CORNERS) if corners is None else list(corners)
    if folder is None:
        folder = sizes.ROOT / "build" / kit_module.NAME / "size" / "devices"
    folder = Path(folder)

    jobs = [(deck(kit, corner), folder / corner, expected()) for corner in corners]
    results = spice.run_many(jobs, workers)

    data = {}
    for corner, values in zip(corners, results):
        data[corner] = {
            polarity: {
                name: abs(values[f"{figure}_{tag}"]) * scale
                for figure, (name, scale) in FIGURES.items()
            }
            for polarity, tag, *_ in POLARITIES
        }
    return data
