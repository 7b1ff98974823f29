import numpy as np

from .tables import PER_WIDTH, OutsideGrid, hermite, weights


class Slice:
    """One device's table at one gate length, interpolated as the table is: linearly in VSB and VGS, by the table's monotone cubic in VDS.

    The gate length is blended between its two neighbours in 1/L once, values
    and VDS slopes alike, so a lookup costs a few array reads instead of a
    four-dimensional interpolation.
    """

    def __init__(self, table, length):
        inverse = table.axes[0]
        index, fraction = weights([float(value) for value in inverse], 1 / length, "1/L", table.path)
        self.path = table.path
        self.length = length
        self.vsb, self.vds, self.vgs = ([float(value) for value in axis] for axis in table.axes[1:])
        self.gates = np.asarray(self.vgs)
        self._diagonal = {}
        self.values = {name: (1 - fraction) * cube[index] + fraction * cube[index + 1] for name, cube in table.values.items()}
        self.slopes = {name: (1 - fraction) * table.slopes(name, index) + fraction * table.slopes(name, index + 1) for name in table.values}

    def curve(self, name, vds, vsb=0.0):
        """A quantity along the whole VGS axis at one VDS and VSB."""
        i, s = weights(self.vsb, vsb, "VSB", self.path)
        j, t = weights(self.vds, vds, "VDS", self.path)
        step = self.vds[j + 1] - self.vds[j]
        low, high, low_slope, high_slope = hermite(t)
        values, slopes = self.values[name], self.slopes[name]

        def at(row):
            return low * values[row, j] + high * values[row, j + 1] + step * (low_slope * slopes[row, j] + high_slope * slopes[row, j + 1])

        return (1 - s) * at(i) + s * at(i + 1)

    def look(self, name, vgs, vds, vsb=0.0):
        return self.look_many((name,), vgs, vds, vsb)[0]

    def gate(self, density, vds, vsb=0.0):
        """VGS that draws density (A per um of width) at one VDS and VSB."""
        line = self.curve("id", vds, vsb)
        if not line[0] <= density <= line[-1]:
            raise OutsideGrid(f"{self.path}: {density:g} A/um at VDS = {vds:g} V is outside the table's currents")
        return float(np.interp(density, line, self.gates))

    def diode(self, density, vsb=0.0):
        """VGS of a diode-connected device that draws density (A per um)."""
        key = round(vsb, 9)
        if key not in self._diagonal:
            i, s = weights(self.vsb, vsb, "VSB", self.path)
            gates = self.gates[self.gates <= self.vds[-1]]
            drains = np.asarray(self.vds)
            j = np.clip(np.searchsorted(drains, gates, side="right") - 1, 0, len(drains) - 2)
            step = drains[j + 1] - drains[j]
            low, high, low_slope, high_slope = hermite((gates - drains[j]) / step)
            k = np.arange(len(gates))
            values, slopes = self.values["id"], self.slopes["id"]
            line = [low * values[row, j, k] + high * values[row, j + 1, k] + step * (low_slope * slopes[row, j, k] + high_slope * slopes[row, j + 1, k]) for row in (i, i + 1)]
            self._diagonal[key] = (gates, (1 - s) * line[0] + s * line[1])
        gates, line = self._diagonal[key]
        if not line[1] <= density <= line[-1]:
            raise OutsideGrid(f"{self.path}: {density:g} A/um is outside the table's currents for a diode")
        return float(np.interp(density, line, gates))

    def small_signal(self, width, vgs, vds, vsb, names):
        found = self.look_many(names, vgs, vds, vsb)
        return {name: value * (width if name in PER_WIDTH else 1.0) for name, value in zip(names, found)}

    def look_many(self, names, vgs, vds, vsb=0.0):
        """Several quantities at one point, with the grid cell and its weights found once; each as look gives it."""
        i, s = weights(self.vsb, vsb, "VSB", self.path)
        j, t = weights(self.vds, vds, "VDS", self.path)
        k, u = weights(self.vgs, vgs, "VGS", self.path)
        step = self.vds[j + 1] - self.vds[j]
        low, high, low_slope, high_slope = (float(weight) for weight in hermite(t))
        found = []
        for name in names:
            # the eight grid points around the point, as plain floats, since numpy costs more than it saves here
            values = self.values[name][i : i + 2, j : j + 2, k : k + 2].tolist()
            slopes = self.slopes[name][i : i + 2, j : j + 2, k : k + 2].tolist()
            total = 0.0
            for row, row_weight in ((0, 1 - s), (1, s)):
                for column, column_weight in ((0, 1 - u), (1, u)):
                    along = low * values[row][0][column] + high * values[row][1][column]
                    along += step * (low_slope * slopes[row][0][column] + high_slope * slopes[row][1][column])
                    total += row_weight * column_weight * along
            found.append(total)
        return found
