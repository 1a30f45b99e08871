import math
from dataclasses import dataclass, field, replace

import numpy as np

from embis.bridge import LSB_GROUPS, MID, MSB_GROUPS, TOP, analyse
from embis.linearity import CODE_MAX, LSB, dnl_inl, rollover_dnl

BOLTZMANN = 1.380649e-23
VREF = 0.9
INPUT_CM = 0.45
BIT_OF = {"plate9": 9, "plate8": 8, "plate7": 7, "plate6": 6, "plate5": 5,
          "plate4": 4, "plate3": 3, "plate2": 2, "plate1": 1, "plate0": 0}
CODES = np.arange(CODE_MAX + 1)


# ONE DAC SIDE
@dataclass(frozen=True)
class SplitArray:
    """One DAC side in the quantities of the split-array charge equations, in fF.

    mismatch holds relative errors of MIM sums (a plate net, "termination" or
    "bridge") for Monte Carlo runs and is empty for the nominal array.
    """

    c0: float  # MIM unit at the corner
    chi_m: float  # parasitic across an MSB-side unit over c0
    chi_l: float
    cb_mim: float  # bridge MIM at the corner
    cb_parasitic: float  # wiring from mid to top beside the bridge MIM
    cpl: float  # everything on mid beyond 32 C0L' and Cb
    cpt: float  # top to nets that hold still during a conversion
    msb_excess: dict  # top coupling of an MSB group less its units' share
    lsb_excess: dict  # mid coupling of an LSB group less its units' share
    top_lsb: dict  # top to an LSB plate net
    mid_msb: dict  # mid to an MSB plate net
    mismatch: dict = field(default_factory=dict)

    # Unit and bridge
    @property
    def c0m(self):
        return self.c0 * (1 + self.chi_m)

    @property
    def c0l(self):
        return self.c0 * (1 + self.chi_l)

    @property
    def cb(self):
        return self.cb_mim * (1 + self.mismatch.get("bridge", 0.0)) + self.cb_parasitic

    # Plate nets to top and to mid
    def _mim(self, units, name):
        return units * self.c0 * (1 + self.mismatch.get(name, 0.0))

    def top_coupling(self, plate):
        if plate in MSB_GROUPS:
            units = MSB_GROUPS[plate]
            return self._mim(units, plate) + units * self.chi_m * self.c0 + self.msb_excess.get(plate, 0.0)
        return self.top_lsb.get(plate, 0.0)

    def mid_coupling(self, plate):
        if plate in LSB_GROUPS:
            units = LSB_GROUPS[plate]
            return self._mim(units, plate) + units * self.chi_l * self.c0 + self.lsb_excess.get(plate, 0.0)
        return self.mid_msb.get(plate, 0.0)

    # Node totals
    def c_top(self):
        """C_T, everything on top: the MSB sub-array, Cb and the fixed parasitic."""
        plates = [*MSB_GROUPS, *LSB_GROUPS]
        return sum(self.top_coupling(plate) for plate in plates) + self.cb + self.cpt

    def c_mid(self):
        """C_M = 32 C0L' + CpL + Cb for the nominal array."""
        switched = sum(self.mid_coupling(plate) for plate in [*LSB_GROUPS, *MSB_GROUPS])
        termination = self._mim(1, "termination") + self.chi_l * self.c0
        return switched + termination + self.cpl + self.cb

    # Charge equations
    def weights(self):
        """Top voltage for one volt on each plate net, every other net held.

        With top and mid floating, C_T*vt - Cb*vm = C_tj and C_M*vm - Cb*vt = C_mj,
        so vt = (C_tj*C_M + C_mj*Cb) / (C_T*C_M - Cb^2).
        """
        c_top, c_mid, cb = self.c_top(), self.c_mid(), self.cb
        determinant = c_top * c_mid - cb * cb
        if not determinant > 0:
            raise ValueError("the array's capacitances give no solution")
        return {plate: (self.top_coupling(plate) * c_mid + self.mid_coupling(plate) * cb) / determinant
                for plate in [*MSB_GROUPS, *LSB_GROUPS]}

    def input_weight(self):
        """Top voltage for one volt of sampled input, on the MSB plates and the input-only unit."""
        weights = self.weights()
        return sum(weights[plate] for plate in MSB_GROUPS)

    def code_levels(self):
        """Top voltage of each code in volts of VREF, the plates of its 1 bits on VREF."""
        weights = self.weights()
        levels = np.zeros(CODE_MAX + 1)
        for plate, bit in BIT_OF.items():
            levels += weights[plate] * ((CODES >> bit) & 1)
        return levels


def from_netlist(array, mim, comparator_ff=0.0):
    """SplitArray of a parsed cdac side with the corner's MIM capacitance.

    comparator_ff is the comparator's input capacitance on top, which only
    scales the array, so it moves noise and not linearity.
    """
    figures = analyse(array, mim)
    unit_shapes = {shape for plate in [*MSB_GROUPS, *LSB_GROUPS]
                   for shape in array.units(TOP if plate in MSB_GROUPS else MID, plate)}
    if len(unit_shapes) != 1:
        raise ValueError(f"the units are not one shape: {sorted(unit_shapes)}")
    c0 = mim.capacitance(*unit_shapes.pop())

    # With one unit shape, C0M' and C0L' of the bridge figures are c0 plus the
    # mean parasitic across a unit.
    across_msb = figures.c0m - c0
    across_lsb = figures.c0l - c0
    on_top = {net for pair in [*array.parasitic, *array.mims] if TOP in pair for net in pair}
    # The driver gates and samp move top by a few uV at most, so they count as held.
    fixed_top = on_top - set(MSB_GROUPS) - set(LSB_GROUPS) - {TOP, MID}
    mid_msb = {plate: array.coupling(MID, plate) for plate in MSB_GROUPS}

    return SplitArray(
        c0=c0,
        chi_m=across_msb / c0,
        chi_l=across_lsb / c0,
        cb_mim=figures.cb - figures.cb_parasitic,
        cb_parasitic=figures.cb_parasitic,
        cpl=figures.cpl - sum(mid_msb.values()),
        cpt=sum(array.coupling(TOP, net) for net in fixed_top) + comparator_ff,
        msb_excess={plate: array.coupling(TOP, plate) - units * across_msb
                    for plate, units in MSB_GROUPS.items()},
        lsb_excess={plate: array.coupling(MID, plate) - units * across_lsb
                    for plate, units in LSB_GROUPS.items()},
        top_lsb={plate: array.coupling(TOP, plate) for plate in LSB_GROUPS},
        mid_msb=mid_msb,
    )


# DIFFERENTIAL CONVERTER
@dataclass(frozen=True)
class Converter:
    """Two DAC sides, P on the code and N on its complement, and the comparator's noise."""

    positive: SplitArray
    negative: SplitArray
    vref: float = VREF
    input_cm: float = INPUT_CM
    comparator_noise: float = 0.0  # input-referred rms at the top plates, V
    temperature: float = 27.0  # C

    def dac_levels(self):
        """topp - topn of each code with P on the code and N on its complement, in volts.

        The plates of a 1 bit are on VREF, and the sampled input is left out.
        """
        positive = self.positive.code_levels()
        negative = self.negative.code_levels()[::-1]
        return self.vref * (positive - negative)

    def gain(self):
        """G, the top difference for one volt of differential input."""
        return (self.positive.input_weight() + self.negative.input_weight()) / 2

    def common_mode(self):
        """Top difference left by the input common mode when the sides differ."""
        return self.input_cm * (self.positive.input_weight() - self.negative.input_weight())

    def transitions(self):
        """Input of each transition into codes 1 to 1023, in volts.

        The bit under test is kept while -G*vdiff - common mode + D(trial) is
        negative, and the trial of code c sits at D(c), so the transition into
        c is where that sum crosses zero.
        """
        return (self.dac_levels()[1:] - self.common_mode()) / self.gain()

    def top_noise(self):
        """kT/C of both top nodes as a differential rms in volts."""
        kelvin = self.temperature + 273.15
        return math.sqrt(sum(BOLTZMANN * kelvin / (side.c_top() * 1e-15)
                             for side in (self.positive, self.negative)))

    def convert(self, vdiff, rng=None):
        """Codes of a successive approximation of each input, with noise when rng is given."""
        vdiff = np.asarray(vdiff, dtype=float)
        if vdiff.ndim != 1 or vdiff.size == 0 or not np.all(np.isfinite(vdiff)):
            raise ValueError("vdiff must be a non-empty list of finite volts")
        levels = self.dac_levels()
        held = -self.gain() * vdiff - self.common_mode()
        if rng is not None:
            held = held + rng.normal(0.0, self.top_noise(), vdiff.size)
        codes = np.zeros(vdiff.size, dtype=int)
        for bit in range(9, -1, -1):
            trial = codes | (1 << bit)
            residue = held + levels[trial]
            if rng is not None and self.comparator_noise > 0:
                residue = residue + rng.normal(0.0, self.comparator_noise, vdiff.size)
            codes = np.where(residue < 0, trial, codes)
        return codes


def converter(array, comparator_noise=0.0, temperature=27.0):
    return Converter(array, array, comparator_noise=comparator_noise, temperature=temperature)


# STATIC FIGURES
def rollover(converter_model):
    """DNL in LSB of the 31 rollover steps of the differential DAC."""
    levels = converter_model.dac_levels()
    return rollover_dnl({int(code): float(levels[code]) for code in CODES})


def static_figures(converter_model, lsb=LSB):
    """Gain error (%), offset (LSB), DNL and INL (LSB) from the transitions."""
    transitions = converter_model.transitions()
    dnl, inl = dnl_inl(transitions)
    ideal = (np.arange(1, CODE_MAX + 1) - 511.5) * lsb
    gain_error = ((transitions[-1] - transitions[0]) / (ideal[-1] - ideal[0]) - 1) * 100
    offset = (transitions[511] - ideal[511]) / lsb
    return gain_error, offset, dnl, inl


def with_mismatch(array, rng, unit_sigma, bridge_sigma):
    """A copy of the array whose MIM sums carry independent mismatch, relative sigma a unit and the bridge."""
    errors = {plate: rng.normal(0.0, unit_sigma, units).mean()
              for plate, units in {**MSB_GROUPS, **LSB_GROUPS}.items()}
    errors["termination"] = rng.normal(0.0, unit_sigma)
    errors["bridge"] = rng.normal(0.0, bridge_sigma)
    return replace(array, mismatch=errors)
