# Block description and locked limits

import tomllib
from fractions import Fraction
from pathlib import Path

import yaml

from giaprimlib import DesignError

ROOT = Path(__file__).resolve().parents[2]
DESCRIPTION = ROOT / "design" / "dsm.yaml"

KIT_ENTRIES = ("limits", "full_scale_v", "vref_v", "r1_ohm", "r1_units", "arm_over_r1", "dac2_fraction",
               "dac_gm_over_id", "ota1_density_v", "ota2_density_v", "trim_comparator_offset_v", "distortion_db",
               "thermal_limit_db")
LOOP_ENTRIES = ("zero_hz", "dac2_over_c", "swing_use", "sqnr_window_db", "starts", "start_seed", "more_starts",
                "more_seed", "tuning_seed", "least_sndr_db", "judge_temp_c", "delay_fraction", "c_grid")
TRIM_ENTRIES = ("bits", "margin", "every_periods", "replica_mismatch", "retrim_step_k", "integrator2_bits")
POSITIVE = ("full_scale_v", "vref_v", "r1_ohm", "r1_units", "arm_over_r1", "dac2_fraction", "dac_gm_over_id",
            "ota1_density_v", "ota2_density_v", "trim_comparator_offset_v")


def load(path=DESCRIPTION):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"cannot read the block description {path}: {error.strerror}") from None
    try:
        description = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise DesignError(f"block description {path} is not valid YAML: {error}") from None
    if not isinstance(description, dict):
        raise DesignError(f"block description {path} must be a mapping")
    for key in ("clock_hz", "band_hz", "loop", "trim", "kits"):
        if key not in description:
            raise DesignError(f"block description {path} has no '{key}' entry")
    _require(description["loop"], LOOP_ENTRIES, "loop")
    _require(description["trim"], TRIM_ENTRIES, "trim")

    # Ratios may be written as fractions, such as 2/13
    description["loop"]["dac2_over_c"] = ratio(description["loop"]["dac2_over_c"], "loop.dac2_over_c")
    for kit, entries in description["kits"].items():
        if isinstance(entries, dict) and "dac2_fraction" in entries:
            entries["dac2_fraction"] = ratio(entries["dac2_fraction"], f"kits.{kit}.dac2_fraction")
    return description


def ratio(value, where):
    if isinstance(value, str):
        try:
            return float(Fraction(value))
        except (ValueError, ZeroDivisionError):
            raise DesignError(f"sizing entry {where} is {value!r}, not a number or a fraction") from None
    return value


def kit_entries(description, kit):
    kits = description["kits"]
    if kit not in kits:
        raise DesignError(f"unknown kit '{kit}': the block description sizes {', '.join(sorted(kits))}")
    entries = kits[kit]
    _require(entries, KIT_ENTRIES, f"kits.{kit}")
    for name in POSITIVE:
        value = entries[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise DesignError(f"sizing entry kits.{kit}.{name} must be a positive number, got {value!r}")
    return entries


def limits(entries, root=ROOT):
    """Corners and specification rows of the kit's locked limits file."""
    path = Path(root) / entries["limits"]
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise DesignError(f"cannot read the limits file {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"limits file {path} is not valid TOML: {error}") from None
    corners = {corner["name"]: corner for corner in table.get("corner", [])}
    rows = {row["name"]: row for row in table.get("spec", [])}
    for name in ("tt", "ss_hot_rcmin", "ff_cold_rcmax"):
        if name not in corners:
            raise DesignError(f"limits file {path} has no corner {name}")
    for name in ("sndr", "sndr_jitter", "swing_margin", "supply_current"):
        if name not in rows:
            raise DesignError(f"limits file {path} has no specification row {name}")
    return corners, rows


def _require(section, names, where):
    if not isinstance(section, dict):
        raise DesignError(f"sizing section {where} must be a mapping")
    for name in names:
        if name not in section:
            raise DesignError(f"sizing entry {where}.{name} is missing from the block description")
