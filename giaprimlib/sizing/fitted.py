# Fitted OTAs in the loop model

import hashlib
import json
import math
from pathlib import Path

import numpy as np
import yaml

from giaprimlib import DesignError
from giaprimlib.behavioural.ota import TwoPole
from giaprimlib.behavioural.study import starting_states
from giaprimlib.sizing.description import ROOT

FITS = ROOT / "design" / "ota_fits.yaml"
CORNERS = ("tt", "ss_hot_rcmin", "ff_cold_rcmax")
OTAS = ("ota1", "ota2")
DRAWN_KEYS = ("devices", "miller_units", "miller_side_um", "zero_length_um", "sense_units", "ibias_a", "load")
POOR_FIT = 0.10


def drawn(sized):
    """Digest of an OTA as the sizing draws it and as its bench loads it."""
    try:
        picked = {key: sized[key] for key in DRAWN_KEYS}
    except (KeyError, TypeError):
        raise DesignError(f"an OTA entry of the sizing needs {', '.join(DRAWN_KEYS)}") from None
    text = json.dumps(_rounded(picked), sort_keys=True)
    return hashlib.sha1(text.encode()).hexdigest()[:12]


def _rounded(value):
    # Six significant digits, so that the last bits of a float do not move the digest
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [_rounded(item) for item in value]
    if isinstance(value, float):
        return float(f"{value:.6g}")
    return value


def entry(kit, path=FITS):
    """The fits file's entry of one kit."""
    path = Path(path)
    try:
        table = yaml.safe_load(path.read_text())
    except OSError as error:
        raise DesignError(f"cannot read the OTA fits {path}: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise DesignError(f"the OTA fits {path} are not valid YAML: {error}") from None
    if not isinstance(table, dict) or kit not in table:
        raise DesignError(f"{path} holds no OTA fits of kit {kit}")
    return table[kit]


def load(kit, path=FITS):
    """Each corner's two-pole models of OTA1 and OTA2, and the digests of the OTAs they were fitted on."""
    table = entry(kit, path)
    models = {}
    for corner in CORNERS:
        for ota in OTAS:
            try:
                values = table[corner][ota]
                zero = values["zero_hz"]
                model = TwoPole(gain=float(values["gain"]), pole1_hz=float(values["pole1_hz"]),
                                pole2_hz=float(values["pole2_hz"]), zero_hz=None if zero is None else float(zero))
            except (KeyError, TypeError):
                raise DesignError(f"{path} has no complete {ota} fit of {kit} at {corner}") from None
            except ValueError as error:
                raise DesignError(f"{path} {ota} fit of {kit} at {corner}: {error}") from None
            models.setdefault(corner, {})[ota] = model
    try:
        digests = {ota: str(table["drawn"][ota]) for ota in OTAS}
    except (KeyError, TypeError):
        raise DesignError(f"{path} does not say which drawn OTAs of {kit} were fitted") from None
    return models, digests


def errors(kit, path=FITS):
    """Each fit's largest relative error over its window, as the fits file records it."""
    table = entry(kit, path)
    try:
        return {corner: {ota: float(table[corner][ota]["error"]) for ota in OTAS} for corner in CORNERS}
    except (KeyError, TypeError, ValueError):
        raise DesignError(f"{path} records no fit error for every OTA and corner of {kit}") from None


def worst(values):
    """The least SQNR or SNDR of a set of starts."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise DesignError("no starts to take the worst of")
    if not np.all(np.isfinite(values)):
        raise DesignError(f"a start's figure is not a number: {values.tolist()}")
    return float(values.min())


def meets(value, least):
    if not math.isfinite(value):
        raise DesignError(f"the figure {value!r} is not a number")
    return value >= least


def effect(changed, base):
    """What a change does to each corner's figure, positive where it helps."""
    missing = set(base) ^ set(changed)
    if missing:
        raise DesignError(f"the change and its base differ in corners: {', '.join(sorted(missing))}")
    return {corner: changed[corner] - base[corner] for corner in base}


def fifty(loop, entries):
    """The sizing's starts followed by those drawn at the second seed."""
    first = starting_states(loop, count=entries["starts"], seed=entries["start_seed"])
    more = starting_states(loop, count=entries["more_starts"] + 1, seed=entries["more_seed"])[1:]
    return np.vstack([first, more])
