import os
import sys
import zipfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CHECKOUT_MARK = Path("signoff") / "whetleak.limits.toml"


class CheckoutError(RuntimeError):
    pass


def root():
    """The project checkout that a step works in: the working directory, which must hold the
    specification's limits. build/ and reports/ sit under it, never beside the installed
    package, so two checkouts that share one Python environment keep their own."""
    here = Path.cwd()
    if not (here / CHECKOUT_MARK).is_file():
        raise CheckoutError(f"{here} is not a whetleak checkout: it has no {CHECKOUT_MARK}; "
                            f"run whetleak from the project's root")
    return here


def __getattr__(name):
    # ROOT, BUILD, REPORTS and LIMITS follow the working directory at each use.
    if name == "ROOT":
        return root()
    if name == "BUILD":
        return root() / "build"
    if name == "REPORTS":
        return root() / "reports"
    if name == "LIMITS":
        return root() / CHECKOUT_MARK
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


KIT = "sky130A"
MACROS = (
    "sky130_sram_1kbyte_1rw1r_32x256_8",
    "sky130_sram_1kbyte_1rw1r_8x1024_8",
    "sky130_sram_2kbyte_1rw1r_32x512_8",
    "sram_1rw1r_32_256_8_sky130",
)


@dataclass(frozen=True)
class Corner:
    name: str
    section: str  # library section of the kit's combined models
    process: str
    vdd: float
    temps: tuple


CORNERS = {
    "tt": Corner("tt", "tt_mm", "tt", 1.8, (0, 25, 100)),
    "ss": Corner("ss", "ss_mm", "ss", 1.8, (25,)),
    "ff": Corner("ff", "ff_mm", "ff", 1.8, (25,)),
    "tt_1v70": Corner("tt_1v70", "tt_mm", "tt", 1.7, (25,)),
    "tt_1v90": Corner("tt_1v90", "tt_mm", "tt", 1.9, (25,)),
    "sf": Corner("sf", "sf_mm", "sf", 1.8, (25, 100)),
    "fs": Corner("fs", "fs_mm", "fs", 1.8, (25, 100)),
}

# SAMPLING
FIT_SEED = 1000
HOLDOUT_SEED = 5000
INSTANCES = 20  # per channel role in one sweep deck
STACKS = 5  # dummy-cell stacks in one sweep deck
CI_FIT_SAMPLES = 50
CI_HOLDOUT_SAMPLES = 20
FULL_FIT_SAMPLES = 200
FULL_HOLDOUT_SAMPLES = 50
SLICE_SEED = 8000
READ_SEED = 8500
CI_SLICE_SAMPLES = 50
CI_READ_SAMPLES = 50
FULL_SLICE_SAMPLES = 200
FULL_READ_SAMPLES = 200
CELL_SEED = 8700  # cell_standby samples
CI_CELL_SAMPLES = 10
FULL_CELL_SAMPLES = 50
CELL_INSTANCES = 20  # of each leaf cell kind and stored state in one cell_standby deck
PATTERN_SEED = 8690  # the random data pattern of the macro's bitcells
CHECK_TEMPS = (25, 100)  # the macro's standby checks, and the slice's lowered bitlines
LOWERED_VOLTS = (1.35, 0.9)  # V, bitline voltages between which the macro's bitlines settle
MACRO_SEED = 8800  # macro samples under mismatch: the column draws and the periphery's delvto
CI_MACRO_SAMPLES = 2  # each in both starts, the first also steered (T1)
FULL_MACRO_SAMPLES = 20
TABLE_CHECK_SEED = 8790  # bootstrap of the fitted instances in the drawn-table check

# Standby points with no settled state, each left out under its row of signoff/pending
STANDBY_LEFT_OUT = {
    ("sky130_sram_1kbyte_1rw1r_32x256_8", "tt", "port 1 selected", 25): "macro:port1_selected_25C",
}
# Patterns whose parts miss the whole macro, each left out of the figures under its row
PATTERN_LEFT_OUT = {}
# Points whose macro samples under mismatch reach no settled state, left out under their row
MISMATCH_LEFT_OUT = {
    ("sky130_sram_1kbyte_1rw1r_32x256_8", "tt", "port 1 selected", 100):
        "macro:port1_selected_mismatch",
}
# Corners whose L1 reruns may change a latch, listed under their row while it stands
RERUN_LEFT_OUT = {}
DRAW_KIT_SEED = 9100  # the kit's mismatch draw against the shared form's
DRAW_SHARED_SEED = 9200

# ACCEPTED COUNTS
# Each is (least, most), with None for no most. Ten slice samples give the count test of
# findings its median, and ten cell_read samples are held to the same least.
FIT_SAMPLES_RANGE = (50, 200)  # the specification's
HOLDOUT_RANGE = (1, None)
SLICE_RANGE = (10, None)  # slice and cell_read samples
JOBS_RANGE = (1, None)
CELL_RANGE = (2, None)  # cell_standby samples, two for a standard error
MACRO_RANGE = (2, None)  # macro samples under mismatch, two for a standard error

# A run with fewer than these leaves reports/ alone
SPECIFIED = {"fit": CI_FIT_SAMPLES, "holdout": CI_HOLDOUT_SAMPLES, "slice": CI_SLICE_SAMPLES,
             "cell_read": CI_READ_SAMPLES, "cell_standby": CI_CELL_SAMPLES}


def short_of_specification(counts):
    """Why a run with counts such as {"holdout": 5} leaves reports/ alone, or an empty string
    where every count reaches the specification's."""
    short = [f"{counts[name]} {name} samples are fewer than the specification's {least}"
             for name, least in SPECIFIED.items() if name in counts and counts[name] < least]
    return f"reports/ left alone, because {' and '.join(short)}" if short else ""


def publish(name, text, counts=None):
    """Write a step's report into reports/, unless one of its counts falls short of the
    specification's."""
    short = short_of_specification(counts or {})
    if short:
        print(short, file=sys.stderr)
        return
    reports = globals().get("REPORTS") or __getattr__("REPORTS")  # a test may set it
    reports.mkdir(exist_ok=True)
    (reports / name).write_text(text)


# BIAS GRID
VGS_STEP = 0.025
VGS_GRID = np.round(np.arange(0, 0.5 + VGS_STEP / 2, VGS_STEP), 6)
VGS_CHECK = np.round(VGS_GRID[:-1] + VGS_STEP / 2, 6)
VDS_POINTS = (0.05, 0.1, 0.2, 0.45, 0.9, 1.35, 1.8)
VDS_REF = 0.1  # constant-current threshold and the zero of the shared Vds term
ICC_PER_SQUARE = 100e-9  # constant-current threshold, |Id| = 100 nA x W/L
VTCC_SWEEP = (0.2, 1.4, 0.005)
WINDOW_SLOPE = 0.02  # weak inversion: local slope within 2% of its Vgs = 0 value

GMIN = 1e-18
BOLTZMANN_OVER_Q = 8.617333262e-5


def vds_grid(vdd):
    return np.array(sorted(set(VDS_POINTS) | {round(vdd, 6)}))


def vds_check(vdd):
    grid = vds_grid(vdd)
    return np.round((grid[:-1] + grid[1:]) / 2, 6)


class OnGrid:
    """The bias grid of anything that carries a vdd."""

    @property
    def vds_grid(self):
        return vds_grid(self.vdd)

    @property
    def vds_check(self):
        return vds_check(self.vdd)

    @property
    def vdd_column(self):
        return int(np.argmin(np.abs(self.vds_grid - self.vdd)))

    @property
    def reference_column(self):
        return int(np.argmin(np.abs(self.vds_grid - VDS_REF)))


def read_archive(path):
    """Every array of a saved .npz by name. A damaged archive raises ValueError, as a garbled
    one does."""
    try:
        with np.load(path) as stored:
            return {key: stored[key] for key in stored.files}
    except (zipfile.BadZipFile, zlib.error, EOFError) as error:
        raise ValueError(f"damaged archive ({error})") from None


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


class KitError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir(kit=KIT):
    path = pdk_root() / kit
    if not (path / "libs.tech" / "combined" / "sky130.lib.spice").is_file():
        raise KitError(f"kit {kit} not found: no {path}/libs.tech/combined/sky130.lib.spice "
                       f"(PDK_ROOT={pdk_root()})")
    return path


def model_library(kit=KIT):
    return kit_dir(kit) / "libs.tech" / "combined" / "sky130.lib.spice"


def macro_netlist(macro, kit=KIT):
    path = kit_dir(kit) / "libs.ref" / "sky130_sram_macros" / "spice" / f"{macro}.spice"
    if not path.is_file():
        raise KitError(f"macro {macro} has no SPICE netlist in kit {kit}: {path}")
    return path


def corner_for(process, vdd):
    for corner in CORNERS.values():
        if corner.process == process and abs(corner.vdd - vdd) < 1e-6:
            return corner
    raise KitError(f"no corner of process {process} at {vdd} V")
