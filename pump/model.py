import math
from dataclasses import dataclass

import numpy as np

from pump import trim

FREF = 16.368e6
DIVIDER = 96
KVCO = 50e6
ICP = 400e-6
C1 = 700e-12
R1 = 5e3
C2 = 50e-12

FIXED_UNITS = 56
MIDDLE_UNITS = FIXED_UNITS + trim.MIDDLE
# the curve is held flat a little past its ends, since a whole-path reading can sit a few mV outside
# the sweep once the tester's 10 ohm carries the pump current
RATIO_MARGIN = 0.02


class ModelError(ValueError):
    pass


def up_fraction(code):
    """UP current at TRIM=code against its value at TRIM=8: 56 fixed units and legs of 1, 2, 4 and 8."""
    if not trim.LOWEST <= code <= trim.HIGHEST or code != int(code):
        raise ModelError(f"no trim code {code}")
    return (FIXED_UNITS + code) / MIDDLE_UNITS


def checked(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ModelError(f"{name} must be a list of numbers")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds a value that is not finite")
    return values


# master current against range code

@dataclass(frozen=True)
class MasterFit:
    slope: float
    offset: float
    residual: float

    @classmethod
    def fit(cls, codes, currents):
        codes = checked(codes, "range codes")
        currents = checked(currents, "master currents")
        if codes.size != currents.size or np.unique(codes).size < 2:
            raise ModelError("a master fit needs currents at two range codes or more")
        if np.any(currents <= 0):
            raise ModelError("a master current must be positive")
        slope, offset = np.polyfit(codes, currents, 1)
        residual = np.max(np.abs(slope * codes + offset - currents) / currents)
        return cls(float(slope), float(offset), float(residual))

    def __call__(self, range_code):
        return self.slope * range_code + self.offset


# output-to-master ratio against vctrl

@dataclass(frozen=True)
class RatioCurve:
    """The ratio as the core's fixture swept it, linear between its points. At the slow corner the
    UP ratio falls by 0.5 % over the last 0.25 V, which a low-order polynomial does not follow."""

    vctrl: tuple
    ratio: tuple

    @classmethod
    def fit(cls, vctrl, ratio):
        vctrl = checked(vctrl, "vctrl")
        ratio = checked(ratio, "ratios")
        if vctrl.size != ratio.size or vctrl.size < 2:
            raise ModelError("a ratio curve needs two points or more")
        if np.any(np.diff(vctrl) <= 0):
            raise ModelError("the swept VCTRL must rise from point to point")
        if np.any(ratio <= 0):
            raise ModelError("an output-to-master ratio must be positive")
        return cls(tuple(float(v) for v in vctrl), tuple(float(r) for r in ratio))

    @property
    def lowest(self):
        return self.vctrl[0]

    @property
    def highest(self):
        return self.vctrl[-1]

    def __call__(self, vctrl):
        if not self.lowest - RATIO_MARGIN <= vctrl <= self.highest + RATIO_MARGIN:
            raise ModelError(f"VCTRL {vctrl:.3f} V lies outside the swept {self.lowest:.2f} to {self.highest:.2f} V")
        return float(np.interp(vctrl, self.vctrl, self.ratio))


# pump currents

@dataclass(frozen=True)
class Pump:
    master_up: MasterFit
    master_dn: MasterFit
    ratio_up: RatioCurve
    ratio_dn: RatioCurve

    def up(self, vctrl, code=trim.MIDDLE, range_code=4):
        return self.master_up(range_code) * self.ratio_up(vctrl) * up_fraction(code)

    def dn(self, vctrl, range_code=4):
        return self.master_dn(range_code) * self.ratio_dn(vctrl)

    def trim_code(self, vctrl=1.5, range_code=4):
        """The tester's rule on the model's own currents."""
        idn = self.dn(vctrl, range_code)
        step = trim.STEP * range_code / 4
        estimate = trim.first_estimate(idn, self.up(vctrl, trim.MIDDLE, range_code), step)
        candidates = {code: self.up(vctrl, code, range_code) for code in trim.candidate_codes(estimate)}
        return trim.best_code(idn, candidates, estimate, tolerance=1e-15)


# charge per cycle at zero phase error

@dataclass(frozen=True)
class ChargeTerms:
    mismatch: float
    steering: float
    skew: float
    injection: float

    @property
    def total(self):
        return self.mismatch + self.steering + self.skew + self.injection


def dump_step(offset, di, gm):
    """VX - VCTRL while both sources dump into VX and the OTA carries their difference."""
    if not gm > 0:
        raise ModelError(f"OTA transconductance must be positive, not {gm}")
    return offset + di / gm


def charge_at_zero(iup, idn, width, skew, c_up, c_dn, offset, gm, injection=0.0):
    """Net charge into the filter each cycle with REF and FB in phase; positive charges the filter up.

    width is the full-current time of both pulses, skew the UP width less the DN width."""
    di = iup - idn
    # each steering node sits at VX between pulses and at VCTRL during one, so every pulse
    # hands the filter C (VX - VCTRL), with the same sign for the UP and the DN node
    return ChargeTerms(mismatch=di * width,
                       steering=(c_up + c_dn) * dump_step(offset, di, gm),
                       skew=(iup + idn) / 2 * skew,
                       injection=injection)


def charge_against_offset(offset_time, zero_charge, iup, idn, c_up, c_dn, c_vx):
    """Charge per cycle with REF leading FB by offset_time (negative for a lag)."""
    if offset_time >= 0:
        current, lagging = iup, c_dn
    else:
        current, lagging = idn, c_up
    # during the unequal part only the decoupling holds VX, and the lagging node takes its share back
    return zero_charge + current * offset_time * (1 - lagging / (c_vx + lagging))


def linearity_error_pct(offsets, iup, idn, c_up, c_dn, c_vx):
    """Worst error of charge less zero-offset charge against current times offset, in percent."""
    worst = 0.0
    for offset_time in offsets:
        if offset_time == 0:
            raise ModelError("a linearity offset of zero has no error to divide by")
        ideal = (iup if offset_time > 0 else idn) * offset_time
        charge = charge_against_offset(offset_time, 0.0, iup, idn, c_up, c_dn, c_vx)
        worst = max(worst, abs(charge - ideal) / abs(ideal) * 100)
    return worst


# output current noise

@dataclass(frozen=True)
class NoiseFit:
    """Current noise density S(f) = (S_white + K_flicker / f) / (1 + (f / corner)^2), in A^2/Hz."""

    white: float
    flicker: float
    corner: float = math.inf

    @classmethod
    def fit(cls, frequencies, density, corner=math.inf):
        frequencies = checked(frequencies, "noise frequencies")
        density = checked(density, "noise densities")
        if frequencies.size != density.size or frequencies.size < 2:
            raise ModelError("a noise fit needs densities at two frequencies or more")
        if np.any(frequencies <= 0) or np.any(density <= 0):
            raise ModelError("noise frequencies and densities must be positive")
        if not corner > 0:
            raise ModelError(f"a noise corner must be positive, not {corner}")

        shape = 1 / (1 + (frequencies / corner) ** 2)
        columns = np.column_stack([shape, shape / frequencies]) / density[:, None]
        target = np.ones_like(density)
        white, flicker = np.linalg.lstsq(columns, target, rcond=None)[0]

        # a part that comes out negative is dropped and the other fitted alone
        if white < 0 or flicker < 0:
            column = 1 if white < 0 else 0
            alone = np.linalg.lstsq(columns[:, [column]], target, rcond=None)[0][0]
            white, flicker = (0.0, alone) if column == 1 else (alone, 0.0)
        return cls(float(white), float(flicker), float(corner))

    def __call__(self, frequency):
        return (self.white + self.flicker / frequency) / (1 + (frequency / self.corner) ** 2)


def total_noise(fits, frequency):
    """RSS of the parts, in A/rtHz."""
    return math.sqrt(sum(fit(frequency) for fit in fits.values()))


# loop figures

def loop_filter_impedance(frequency, c1=C1, r=R1, c2=C2):
    s = 2j * math.pi * frequency
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


def spur_dbc(charge, impedance, kvco=KVCO):
    """First reference sideband of a charge per cycle into the filter: Vm = 2 Q fref |Z| and
    beta / 2 = Kvco Vm / (2 fref), so the fref terms cancel."""
    level = kvco * abs(charge) * abs(impedance)
    if not level > 0:
        raise ModelError("a spur needs a nonzero charge and filter impedance")
    return 20 * math.log10(level)


def pll_phase_noise_dbc_hz(current_noise, icp=ICP, divider=DIVIDER):
    """In-band phase noise at the VCO output from the pump's current noise, single-sided."""
    if not current_noise > 0 or not icp > 0:
        raise ModelError("phase noise needs a positive current noise and pump current")
    phase = 2 * math.pi * current_noise / icp * divider
    return 10 * math.log10(phase ** 2 / 2)


# agreement with the transistors

def worst_error_pct(model, transistor):
    """Largest |model - transistor| / transistor in percent, and the point where it lies."""
    if not transistor or set(model) != set(transistor):
        raise ModelError(f"model points {sorted(model)} and transistor points {sorted(transistor)} differ")
    worst, where = -1.0, None
    for point in sorted(transistor):
        reference = transistor[point]
        if not reference > 0 or not math.isfinite(model[point]):
            raise ModelError(f"no usable reading at {point}: model {model[point]}, transistors {reference}")
        error = abs(model[point] - reference) / reference * 100
        if error > worst:
            worst, where = error, point
    return worst, where
