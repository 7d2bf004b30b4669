# Resistor and capacitor spread of a kit

import numpy as np

from giaprimlib import DesignError
from giaprimlib.sizing import kitdata

CORNERS = ("typ", "rcmin", "rcmax")


class Passives:
    """Relative R, C and RC of the unit resistor and the MIM over the passive corners and temperature."""

    corners = CORNERS

    def __init__(self, table):
        self.table = table
        self.kit = table["kit"]
        resistor = table["resistor"]
        self.temperatures = np.asarray(resistor["temp_c"], dtype=float)
        self.drift_source = {}
        self.ratios = {}
        for corner in CORNERS:
            entry = resistor[corner]
            declared = entry.get("declared")
            if declared:
                self.ratios[corner] = np.asarray(declared["r_ratio"], dtype=float)
                self.drift_source[corner] = "declared"
            else:
                self.ratios[corner] = np.asarray(entry["r_ratio"], dtype=float)
                self.drift_source[corner] = "simulated"
        capacitor = table["capacitor"]
        self.cap_temperatures = np.asarray(capacitor["temp_c"], dtype=float)
        self.cap_ratio = np.asarray(capacitor["c_ratio"], dtype=float)

    @classmethod
    def load(cls, kit):
        return cls(kitdata.load(kit))

    def _corner(self, corner):
        if corner not in CORNERS:
            raise DesignError(f"unknown passive corner {corner!r}, expected one of {', '.join(CORNERS)}")
        return corner

    def _temperature(self, temp):
        if not self.temperatures[0] <= temp <= self.temperatures[-1]:
            raise DesignError(f"temperature {temp} C lies outside the kit table's "
                              f"{self.temperatures[0]:g} to {self.temperatures[-1]:g} C")
        return temp

    def resistance(self, corner, temp):
        """Unit resistance against typical at 27 C."""
        corner = self._corner(corner)
        temp = self._temperature(temp)
        at_27 = self.table["resistor"][corner]["r_unit_ohm"] / self.table["resistor"]["typ"]["r_unit_ohm"]
        return float(at_27 * np.interp(temp, self.temperatures, self.ratios[corner]))

    def capacitance(self, corner, temp):
        """MIM capacitance per area against typical at 27 C."""
        corner = self._corner(corner)
        temp = self._temperature(temp)
        capacitor = self.table["capacitor"]
        at_27 = capacitor[corner]["area_ff_um2"] / capacitor["typ"]["area_ff_um2"]
        return float(at_27 * np.interp(temp, self.cap_temperatures, self.cap_ratio))

    def rc(self, corner, temp):
        return self.resistance(corner, temp) * self.capacitance(corner, temp)

    def tc_ppm(self, corner="typ"):
        """First-order slope of the resistor over the table's range, in ppm/K."""
        return float(np.polyfit(self.temperatures, self.ratios[self._corner(corner)], 1)[0] * 1e6)

    @property
    def sheet(self):
        return self.table["resistor"]["typ"]["sheet_ohm_sq"]

    @property
    def head(self):
        return self.table["resistor"]["typ"]["head_ohm"]

    @property
    def resistor_width(self):
        return self.table["resistor"]["w_um"]

    def unit_length(self, resistance):
        """Drawn length of a resistor of the given value at the table's width, from sheet and head."""
        length = (resistance - 2 * self.head) / self.sheet * self.resistor_width
        if length <= 0:
            raise DesignError(f"a {resistance:g} ohm unit is shorter than its heads on {self.kit}")
        return float(length)

    def mim(self, corner="typ"):
        capacitor = self.table["capacitor"][self._corner(corner)]
        return capacitor["area_ff_um2"], capacitor["perimeter_ff_um"]

    def mim_side(self, capacitance):
        """Side of a square MIM unit of the given value at typical, from area and perimeter."""
        area, perimeter = self.mim()
        femto = capacitance * 1e15
        if femto <= 0:
            raise DesignError(f"capacitance must be positive, got {capacitance!r}")
        return float((-4 * perimeter + np.sqrt(16 * perimeter ** 2 + 4 * area * femto)) / (2 * area))
