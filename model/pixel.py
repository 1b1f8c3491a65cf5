import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
FIT_RANGE = (0.5e-9, 400e-9)  # driver currents that the fit weighs, to above white
OLED_RANGE = (0.5e-9, 1e-6)  # above where the junction's gmin shunt counts


class ModelError(ValueError):
    """Parameters or block readings that the model can't use."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


@dataclass(frozen=True)
class DriverLaw:
    beta: float  # A/V^2
    vt0: float  # V, at VS = 0
    gamma: float  # V^0.5
    phi: float  # V
    slope_scale: float  # m
    theta: float  # 1/V
    ut: float  # V
    fit_error: float = 0.0  # worst relative error of the fit over its points

    def __post_init__(self):
        check_finite(self, ("beta", "vt0", "gamma", "phi", "slope_scale", "theta", "ut", "fit_error"))
        if self.beta <= 0 or self.phi <= 0 or self.ut <= 0 or self.gamma < 0 or self.slope_scale <= 0 or self.theta < 0:
            raise ModelError(f"driver law out of range: {self}")


@dataclass(frozen=True)
class OledLaw:
    saturation: float  # A
    ideality_ut: float  # n Ut, V
    series: float  # ohm
    fit_error: float = 0.0  # worst error of the fit in anode volts

    def __post_init__(self):
        check_finite(self, ("saturation", "ideality_ut", "series", "fit_error"))
        if self.saturation <= 0 or self.ideality_ut <= 0 or self.series < 0:
            raise ModelError(f"OLED law out of range: {self}")


@dataclass(frozen=True)
class Parameters:
    driver: DriverLaw
    oled: OledLaw
    vref: float  # V, VREF at the trim code
    vint: float  # V, VINT at the write, where SEL lets the source go
    cathode: float  # V
    vgs_comp: float  # V, V(G,S) that the compensation leaves
    k: float  # gate step over data step
    q_write: float  # V, gate step that the write's edges add
    q_emit: float  # V, gate step at the select's fall and the supply switch's rise
    channel_share: float  # gate step per volt of the driver's overdrive at that rise
    bootstrap_loss: float  # fraction of the anode's rise that the gate does not follow

    def __post_init__(self):
        check_finite(self, ("vref", "vint", "cathode", "vgs_comp", "k", "q_write", "q_emit", "channel_share",
                             "bootstrap_loss"))
        if not 0 < self.k < 1:
            raise ModelError(f"coupling k = {self.k} is outside 0 to 1")
        if not 0 <= self.bootstrap_loss < 1:
            raise ModelError(f"bootstrap loss {self.bootstrap_loss} is outside 0 to 1")


def to_record(params):
    """The parameters as a flat dictionary of numbers, for a run's record."""
    record = {}
    for name, value in params.__dict__.items():
        if isinstance(value, (DriverLaw, OledLaw)):
            record.update({f"{name}.{field}": float(number) for field, number in value.__dict__.items()})
        else:
            record[name] = float(value)
    return record


def from_record(record):
    """Parameters from a flat dictionary such as to_record writes; every key must be there."""
    def take(name):
        if name not in record:
            raise ModelError(f"parameter {name} is missing")
        value = record[name]
        if isinstance(value, str):
            try:
                value = float(value)
            except ValueError:
                raise ModelError(f"parameter {name} = {value!r} is not a number") from None
        return value

    def part(kind, prefix):
        return kind(**{field: take(f"{prefix}.{field}") for field in kind.__dataclass_fields__})

    fields = [field for field in Parameters.__dataclass_fields__ if field not in ("driver", "oled")]
    return Parameters(driver=part(DriverLaw, "driver"), oled=part(OledLaw, "oled"),
                      **{field: take(field) for field in fields})


def check_finite(record, names):
    for name in names:
        value = getattr(record, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{type(record).__name__}.{name} = {value!r} is not a finite number")


# DRIVER

def surface(driver, vs):
    if driver.phi + vs <= 0:
        raise ModelError(f"source at {vs:.3f} V forward-biases the driver's body junction")
    return math.sqrt(driver.phi + vs)


def slope_factor(driver, vs):
    return driver.slope_scale * (1 + driver.gamma / (2 * surface(driver, vs)))


# DRIVER, EKV-STYLE FROM WEAK TO STRONG INVERSION
#     VT(VS) = VT0 + gamma (sqrt(phi + VS) - sqrt(phi)),  n = m (1 + gamma / (2 sqrt(phi + VS)))
#     Veff = 2 n Ut ln(1 + exp((VGS - VT(VS)) / (2 n Ut)))
#     I = beta Veff^2 / (2 n (1 + theta Veff))

def threshold(driver, vs):
    return driver.vt0 + driver.gamma * (surface(driver, vs) - math.sqrt(driver.phi))


def overdrive(driver, vgs, vs):
    """Veff, the overdrive carried smoothly into weak inversion."""
    n = slope_factor(driver, vs)
    x = (vgs - threshold(driver, vs)) / (2 * n * driver.ut)
    softplus = x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))
    return 2 * n * driver.ut * softplus


def driver_current(driver, vgs, vs):
    n = slope_factor(driver, vs)
    effective = overdrive(driver, vgs, vs)
    return driver.beta * effective ** 2 / (2 * n * (1 + driver.theta * effective))


def fit_driver(points, temp_c):
    """Driver law from (VGS, VS, I) points of the driver's I-V, least squares in log current."""
    usable = [(vgs, vs, current) for vgs, vs, current in readings(points, 3)
              if FIT_RANGE[0] <= current <= FIT_RANGE[1]]
    if len(usable) < 8 or len({round(vs, 6) for _, vs, _ in usable}) < 2:
        raise ModelError(f"{len(usable)} driver points in {FIT_RANGE} A over too few source levels")
    ut = thermal_voltage(temp_c)
    data = np.array(usable)

    def law(theta):
        return DriverLaw(math.exp(theta[0]), theta[1], abs(theta[2]), abs(theta[3]) + 0.05, abs(theta[4]), abs(theta[5]), ut)

    def residuals(theta):
        driver = law(theta)
        return np.array([math.log(driver_current(driver, vgs, vs) / current) for vgs, vs, current in data])

    # a square law through the two largest currents at the lowest source level starts the search
    low = data[np.isclose(data[:, 1], data[:, 1].min())]
    top = low[np.argsort(low[:, 2])[-2:]]
    root = np.sqrt(top[:, 2])
    vt = top[0, 0] - root[0] * (top[1, 0] - top[0, 0]) / (root[1] - root[0])
    beta = 2 * (root[1] / (top[1, 0] - vt)) ** 2
    driver = law(least_squares(residuals, np.array([math.log(beta), vt, 0.8, 0.8, 1.0, 0.0])))
    worst = max(abs(driver_current(driver, vgs, vs) / current - 1) for vgs, vs, current in data)
    return DriverLaw(**{**driver.__dict__, "fit_error": float(worst)})


def least_squares(residuals, theta, iterations=200):
    """Levenberg-Marquardt with a forward-difference Jacobian."""
    damping = 1e-3
    cost = float(np.sum(residuals(theta) ** 2))
    for _ in range(iterations):
        error = residuals(theta)
        jacobian = np.empty((len(error), len(theta)))
        for index in range(len(theta)):
            step = 1e-7 * max(1.0, abs(theta[index]))
            moved = theta.copy()
            moved[index] += step
            jacobian[:, index] = (residuals(moved) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = theta + change
            try:
                trial_cost = float(np.sum(residuals(trial) ** 2))
            except (ModelError, ValueError, OverflowError):
                trial_cost = math.inf
            if trial_cost < cost:
                theta, cost, damping = trial, trial_cost, damping / 3
                break
            damping *= 4
            if damping > 1e9:
                return theta
        if np.max(np.abs(change)) < 1e-10:
            break
    return theta


# OLED

def anode_voltage(oled, current, cathode=0.0):
    return cathode + current * oled.series + oled.ideality_ut * math.log1p(current / oled.saturation)


def fit_oled(points):
    """OLED law from (V, I) points, cathode at 0 V: V = Rs I + n Ut ln(I / Is), linear in its unknowns."""
    usable = [(volts, current) for volts, current in readings(points, 2) if OLED_RANGE[0] <= current <= OLED_RANGE[1]]
    if len(usable) < 3:
        raise ModelError(f"{len(usable)} OLED points in {OLED_RANGE} A")
    volts = np.array([point[0] for point in usable])
    current = np.array([point[1] for point in usable])
    matrix = np.column_stack([current, np.log(current), np.ones_like(current)])
    (series, ideality_ut, offset), *_ = np.linalg.lstsq(matrix, volts, rcond=None)
    if ideality_ut <= 0:
        raise ModelError(f"the OLED points give n Ut = {ideality_ut:.4g} V")
    law = OledLaw(math.exp(-offset / ideality_ut), float(ideality_ut), max(float(series), 0.0))
    worst = max(abs(anode_voltage(law, amps) - volts) for volts, amps in usable)
    return OledLaw(law.saturation, law.ideality_ut, law.series, worst)


# COUPLING, FROM THE GATE'S STEPS

def coupling_from_phases(data, vref, vint, phases, driver):
    """k and the edge steps from V(G,S) after the compensation, after the write, and in emission
    with the anode held at several levels, for two data levels."""
    if len(data) != 2 or len(phases) != 2:
        raise ModelError("the coupling needs exactly two written data levels")
    if abs(data[1] - data[0]) < 0.05:
        raise ModelError(f"data levels {data} are too close to give k")
    steps = [phase["write"] - phase["comp"] for phase in phases]
    k = (steps[1] - steps[0]) / (data[1] - data[0])
    q_write = sum(step - k * (level - vref) for step, level in zip(steps, data)) / 2
    losses, edges = [], []
    for phase in phases:
        anode = np.array([point[0] for point in phase["emit"]])
        vgs = np.array([point[1] for point in phase["emit"]])
        if len(anode) < 2 or np.ptp(anode) < 0.1:
            raise ModelError("the bootstrap needs two or more anode levels 0.1 V apart")
        slope, intercept = np.polyfit(anode - vint, vgs, 1)
        losses.append(-slope)
        edges.append(intercept - phase["write"])
    drives = [overdrive(driver, phase["write"], vint) for phase in phases]
    if abs(drives[1] - drives[0]) < 0.05:
        raise ModelError(f"overdrives {drives} at the write are too close to split the supply switch's step")
    share = (edges[1] - edges[0]) / (drives[1] - drives[0])
    return {"vgs_comp": sum(phase["comp"] for phase in phases) / 2, "k": k, "q_write": q_write,
            "q_emit": sum(edge - share * drive for edge, drive in zip(edges, drives)) / 2,
            "channel_share": share, "bootstrap_loss": sum(losses) / 2}


# EMISSION
#     VGS_write = VGS_comp + k (VDATA - VREF) + q_write
#     VGS = VGS_write + q_emit + s Veff(VGS_write, VINT) - loss (VA - VINT)
#     VA = VCAT + I Rs + n_oled Ut ln(1 + I / Is)
# s Veff is the channel's charge, which the gate takes back when the supply switch pinches the
# drain end off.

def gate_source(params, vdata, anode):
    written = params.vgs_comp + params.k * (vdata - params.vref) + params.q_write
    channel = params.channel_share * overdrive(params.driver, written, params.vint)
    return written + params.q_emit + channel - params.bootstrap_loss * (anode - params.vint)


def emission_current(params, vdata):
    """The current at which the driver and the OLED agree, by bisection on log current."""
    if not math.isfinite(vdata):
        raise ModelError(f"data level {vdata!r} is not a number")

    def excess(log_current):
        current = math.exp(log_current)
        anode = anode_voltage(params.oled, current, params.cathode)
        return log_current - math.log(max(driver_current(params.driver, gate_source(params, vdata, anode), anode), 1e-300))

    low, high = math.log(1e-15), math.log(1e-4)
    if excess(low) > 0 or excess(high) < 0:
        raise ModelError(f"no operating point between 1 fA and 100 uA at {vdata} V")
    for _ in range(200):
        middle = (low + high) / 2
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    return math.exp((low + high) / 2)


def current_per_gate_volt(params, vdata, step=1e-4):
    """dI/dVGS with the anode free, as the OLED's law lets it move."""
    shifted = Parameters(**{**params.__dict__, "vgs_comp": params.vgs_comp + step})
    return (emission_current(shifted, vdata) - emission_current(params, vdata)) / step


def law_errors(vdata, currents, zero):
    """Each current against a (VDATA - V0)^2, with the scale that balances the largest over- and
    under-reading."""
    if len(vdata) != len(currents) or len(vdata) < 2:
        raise ModelError(f"{len(vdata)} data levels against {len(currents)} currents")
    ratios = []
    for volts, current in zip(vdata, currents):
        if not current > 0 or volts <= zero:
            raise ModelError(f"current {current!r} at {volts!r} V can't be held to a law from {zero!r} V")
        ratios.append(current / (volts - zero) ** 2)
    scale = 2 / (1 / max(ratios) + 1 / min(ratios))
    return [ratio / scale - 1 for ratio in ratios]


# HOLD AND NOISE

def droop(params, vdata, drift, hold):
    """Relative fall of the current over a hold, the gate drifting by drift (V/s) against its source."""
    start = emission_current(params, vdata)
    shifted = Parameters(**{**params.__dict__, "vgs_comp": params.vgs_comp + drift * hold})
    return (start - emission_current(shifted, vdata)) / start


def noise(params, vdata, current_density, band, gate_capacitance, temp_c):
    """Relative rms current noise: the band's integral of the output current density (A^2/Hz at
    each frequency, from .noise) and the kT/C frozen on the gate at each of its two samplings."""
    frequency, density = (np.asarray(values, dtype=float) for values in zip(*current_density))
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ModelError("the noise density needs rising frequencies and no negative density")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 2:
        raise ModelError(f"the noise density has too few points in {band} Hz")
    band_power = float(np.trapezoid(density[inside], frequency[inside]))
    current = emission_current(params, vdata)
    sampled = 2 * BOLTZMANN * (temp_c + 273.15) / gate_capacitance
    sampled_power = current_per_gate_volt(params, vdata) ** 2 * sampled
    return math.sqrt(band_power) / current, math.sqrt(sampled_power) / current


def readings(points, width):
    rows = []
    for point in points:
        try:
            values = tuple(float(value) for value in point)
        except (TypeError, ValueError):
            raise ModelError(f"reading {point!r} is not numbers") from None
        if len(values) != width or not all(math.isfinite(value) for value in values):
            raise ModelError(f"reading {point!r} needs {width} finite numbers")
        rows.append(values)
    return rows
