"""Heacal converter model."""

import dataclasses

import numpy as np

from heacal import capacitors
from heacal import deviations as deviation_sets

BOLTZMANN = 1.380649e-23
BITS = 10
CODES = 1 << BITS
FULL_SCALE_V = 2.0
LSB_V = FULL_SCALE_V / CODES

# Capacitor groups of one half by the node their top plate sits on
TOP_GROUPS = ("8", "7", "6", "5", "4")
X_GROUPS = ("3", "2", "1", "0", "9")
DRIVER_INDICES = 10
CALDAC_BITS = 7
CALDAC_REST = 64

# Floating nodes of one half, in matrix order
TOP, X, A = 0, 1, 2

X_JUNCTION_F = capacitors.X_JUNCTION_F
A_JUNCTION_F = capacitors.A_JUNCTION_F


@dataclasses.dataclass(frozen=True)
class Parameters:
    corner: str
    vref: float
    vcm: float
    temperature_c: float
    unit_f: float
    unit_slope: float
    trim_f: float
    trim_slope: float
    x_parasitic_f: float
    caldac_unit_f: float
    caldac_series_f: float
    a_parasitic_f: float
    top_parasitic_f: float
    track_input_v: tuple
    track_tau_s: tuple
    comp1_noise_v: float
    comp1_offset_v: float
    comp2_noise_v: float
    comp2_offset_v: float

    @classmethod
    def nominal(cls):
        """Figures that the model bench took from its block simulations at tt, 1.5 V and 27 C, typed in."""
        return cls(
            corner="tt", vref=1.0, vcm=0.5, temperature_c=27.0,
            unit_f=9.245e-15, unit_slope=1.0, trim_f=4.853e-15, trim_slope=1.0,
            x_parasitic_f=4.45e-15, caldac_unit_f=2.645e-15, caldac_series_f=9.5331e-15, a_parasitic_f=3.2e-15,
            top_parasitic_f=38.31e-15,
            track_input_v=(0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0),
            track_tau_s=(0.594e-9, 0.632e-9, 0.661e-9, 0.685e-9, 0.708e-9, 0.729e-9, 0.750e-9, 0.771e-9,
                         0.790e-9, 0.803e-9, 0.809e-9),
            comp1_noise_v=0.2356e-3, comp1_offset_v=-0.052e-3,
            comp2_noise_v=0.0945e-3, comp2_offset_v=-0.055e-3,
        )

    @classmethod
    def ideal(cls):
        """Exact units, no parasitic, no noise, no offset; the calibration DAC step is exactly 1/8 LSB."""
        unit = 9.245e-15
        return cls(
            corner="ideal", vref=1.0, vcm=0.5, temperature_c=27.0,
            unit_f=unit, unit_slope=1.0, trim_f=unit, trim_slope=1.0, x_parasitic_f=0.0,
            caldac_unit_f=unit, caldac_series_f=unit, a_parasitic_f=0.0, top_parasitic_f=0.0,
            track_input_v=(0.0, 1.0), track_tau_s=(0.0, 0.0),
            comp1_noise_v=0.0, comp1_offset_v=0.0, comp2_noise_v=0.0, comp2_offset_v=0.0,
        )

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    def time_constant(self, volts):
        """Lag of the bottom plates behind a moving input, per V/s, at the end of tracking."""
        return np.interp(volts, self.track_input_v, self.track_tau_s)


@dataclasses.dataclass
class Half:
    """Capacitances of one half: main DAC drivers 0 to 9, bridge, node X to ground, calibration DAC."""
    main: np.ndarray
    bridge: float
    x_ground: float
    caldac: np.ndarray
    series: float
    a_ground: float
    top_ground: float
    extra_maxwell: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros((3, 3)))
    extra_coupling: np.ndarray = dataclasses.field(
        default_factory=lambda: np.zeros((3, DRIVER_INDICES + CALDAC_BITS)))

    def matrices(self):
        """Maxwell matrix of the floating nodes top, X and a, and their coupling to the driven plates."""
        top_main = sum(self.main[int(g)] for g in TOP_GROUPS)
        x_main = sum(self.main[int(g)] for g in X_GROUPS)
        maxwell = np.array([
            [top_main + self.bridge + self.series + self.top_ground, -self.bridge, -self.series],
            [-self.bridge, x_main + self.bridge + self.x_ground, 0.0],
            [-self.series, 0.0, self.caldac.sum() + self.series + self.a_ground],
        ])
        coupling = np.zeros((3, DRIVER_INDICES + CALDAC_BITS))
        for g in TOP_GROUPS:
            coupling[TOP, int(g)] = self.main[int(g)]
        for g in X_GROUPS:
            coupling[X, int(g)] = self.main[int(g)]
        coupling[A, DRIVER_INDICES:] = self.caldac
        return maxwell + self.extra_maxwell, coupling + self.extra_coupling


def halves_from_deviations(parameters, devs):
    """Both halves from per-unit deviations (None for exact units)."""
    result = {}
    for half in deviation_sets.HALVES:
        values = devs[half] if devs is not None else dict.fromkeys(deviation_sets.unit_names(), 0.0)
        missing = set(deviation_sets.unit_names()) - set(values)
        if missing:
            raise ValueError(f"half {half}: no deviation for {sorted(missing)}")

        def unit(name):
            return parameters.unit_f * (1.0 + parameters.unit_slope * values[name])

        groups = {}
        for group, count in deviation_sets.GROUPS:
            groups[group] = sum(unit(f"{group}_{k}") for k in range(count))
        trim = parameters.trim_f * (1.0 + parameters.trim_slope * values[deviation_sets.TRIM])
        main = np.array([groups[str(i)] for i in range(DRIVER_INDICES)])
        caldac = np.array([parameters.caldac_unit_f * (1 << bit) for bit in range(CALDAC_BITS)])
        result[half] = Half(main, groups["b"], groups["g"] + trim + parameters.x_parasitic_f, caldac,
                            parameters.caldac_series_f, parameters.a_parasitic_f, parameters.top_parasitic_f)
    return result


def halves_from_table(parameters, table, netlist, prefix="xdut."):
    """Both halves from a table of device capacitances and the netlist text that drew them.

    The MIM units fill the groups, and every other capacitor (wiring, the deviation capacitors) enters
    the matrices as it is drawn.
    """
    result = {}
    for half, network in capacitors.networks(table, netlist, prefix).items():
        groups = network.groups
        main = np.array([groups[str(k)] for k in range(DRIVER_INDICES)])
        caldac = np.array([groups[f"c{bit}"] for bit in range(CALDAC_BITS)])
        values = Half(main, groups["b"], groups["g"], caldac, groups["s"], 0.0, 0.0)
        maxwell, coupling = values.matrices()
        values.extra_maxwell = network.maxwell - maxwell
        values.extra_coupling = network.coupling - coupling
        values.top_ground = parameters.top_parasitic_f
        result[half] = values
    return result


def with_deviations(parameters, table, devs, prefix="xdut."):
    """A capacitor table whose deviation capacitors carry another deviation set, at this corner's units."""
    result = dict(table)
    for half in deviation_sets.HALVES:
        for group, count in deviation_sets.GROUPS:
            name = f"c.{prefix}xdev{half}.c{group}"
            if name not in result:
                raise ValueError(f"the capacitor table has no {name}")
            result[name] = parameters.unit_f * sum(devs[half][f"{group}_{k}"] for k in range(count))
        name = f"c.{prefix}xdev{half}.c{deviation_sets.TRIM}"
        if name not in result:
            raise ValueError(f"the capacitor table has no {name}")
        result[name] = parameters.trim_f * devs[half][deviation_sets.TRIM]
    return result


def fit_top_parasitic(parameters, halves, attenuation):
    """Top-plate parasitic of both halves that gives a measured attenuation k, by bisection."""
    def trial(parasitic):
        for values in halves.values():
            values.top_ground = parasitic
        return Converter(parameters, halves=halves).attenuation()

    low, high = 0.0, 200e-15
    if not trial(high) < attenuation < trial(low):
        raise ValueError(f"no top-plate parasitic gives k = {attenuation:.4f}")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if trial(middle) > attenuation else (low, middle)
    trial((low + high) / 2)
    return (low + high) / 2


def _bits(vector, count):
    vector = np.asarray(vector, dtype=np.int64)
    return ((vector[..., None] >> np.arange(count)) & 1).astype(bool)


class Converter:
    """Both DAC halves, S1 and S2, the node resets and both comparators, by charge conservation."""

    def __init__(self, parameters, devs=None, noise=False, seed=1, halves=None):
        self.parameters = parameters
        self.noise = noise
        self.rng = np.random.default_rng(seed)
        self.halves = halves if halves is not None else halves_from_deviations(parameters, devs)
        self.kt = BOLTZMANN * (parameters.temperature_c + 273.15)
        self.maxwell = {}
        self.coupling = {}
        for half, values in self.halves.items():
            self.maxwell[half], self.coupling[half] = values.matrices()
        self.floating = np.zeros(3, dtype=bool)
        rest = np.full(DRIVER_INDICES + CALDAC_BITS, parameters.vcm)
        rest[DRIVER_INDICES:] = parameters.vref * _bits(CALDAC_REST, CALDAC_BITS)
        self.plates = {half: rest.copy() for half in self.halves}
        self.charges = {half: np.zeros(3) for half in self.halves}

    @classmethod
    def from_capacitances(cls, parameters, table, netlist, noise=False, seed=1, prefix="xdut."):
        return cls(parameters, noise=noise, seed=seed, halves=halves_from_table(parameters, table, netlist, prefix))

    def _voltages(self, half, floating=None, charges=None, plates=None):
        floating = self.floating if floating is None else floating
        charges = self.charges[half] if charges is None else charges
        plates = self.plates[half] if plates is None else plates
        maxwell, coupling = self.maxwell[half], self.coupling[half]
        shape = np.broadcast_shapes(np.shape(charges)[:-1], np.shape(plates)[:-1])
        volts = np.full(shape + (3,), self.parameters.vcm)
        if floating.any():
            held = ~floating
            driven = charges[..., floating] + plates @ coupling[floating].T
            driven = driven - volts[..., held] @ maxwell[np.ix_(floating, held)].T
            volts[..., floating] = driven @ np.linalg.inv(maxwell[np.ix_(floating, floating)]).T
        return volts

    def _release(self, half, released, floating_after, plates):
        """Charges of nodes that a switch lets go, with the thermal charge the switch leaves behind."""
        volts = self._voltages(half, floating=self.floating, plates=plates)
        maxwell, coupling = self.maxwell[half], self.coupling[half]
        charges = np.broadcast_to(self.charges[half], volts.shape).copy()
        charges[..., released] = (volts @ maxwell.T - plates @ coupling.T)[..., released]

        # Add kT times the capacitance that each switch sees, with the nodes still held at ground
        if self.noise:
            others = floating_after & ~released
            seen = maxwell[np.ix_(released, released)]
            if others.any():
                seen = seen - maxwell[np.ix_(released, others)] @ np.linalg.solve(
                    maxwell[np.ix_(others, others)], maxwell[np.ix_(others, released)])
            spread = np.linalg.cholesky(self.kt * seen)
            draw = self.rng.standard_normal(volts.shape[:-1] + (int(released.sum()),))
            charges[..., released] += draw @ spread.T
        return charges

    def drive(self, outputs, vin_p=None, vin_n=None, slope_p=0.0, slope_n=0.0):
        """Apply the controller's present outputs; the slopes (V/s) give the input's tracking lag."""
        parameters = self.parameters
        tracking = bool(outputs["trk"])
        drivers_off = bool(outputs.get("trk_drv", outputs["trk"]))

        # Set the bottom plates from the input switches or the drivers
        plates = {}
        for half, vin, slope in (("p", vin_p, slope_p), ("n", vin_n, slope_n)):
            up = _bits(outputs[f"{half}_up"], DRIVER_INDICES)
            down = _bits(outputs[f"{half}_dn"], DRIVER_INDICES)
            code = _bits(outputs[f"cal_{half}"], CALDAC_BITS)
            shape = np.broadcast_shapes(up.shape[:-1], down.shape[:-1], code.shape[:-1], np.shape(vin))
            if drivers_off and not tracking:
                shape = np.broadcast_shapes(shape, self.plates[half].shape[:-1])
            new = np.empty(shape + (DRIVER_INDICES + CALDAC_BITS,))
            if tracking:
                if vin is None:
                    raise ValueError("the input switches are on, but no input was given")
                sampled = np.asarray(vin) - parameters.time_constant(vin) * np.asarray(slope)
                new[..., :DRIVER_INDICES] = np.asarray(sampled)[..., None]
            elif drivers_off:
                # Hold the sampled input while neither the switches nor the drivers conduct
                new[..., :DRIVER_INDICES] = self.plates[half][..., :DRIVER_INDICES]
            else:
                if np.any(up & down):
                    raise ValueError(f"{half}_up and {half}_dn are both high on one capacitor")
                new[..., :DRIVER_INDICES] = np.where(up, parameters.vref, np.where(down, 0.0, parameters.vcm))
            new[..., DRIVER_INDICES:] = parameters.vref * code
            plates[half] = new

        # Store the charge of each node that its switch releases in this call. The plates of this
        # same call are used, so the caller must drive every edge at which hold or xrst changes.
        floating = np.array([not outputs["hold"], not outputs["xrst"], not outputs["xrst"]])
        released = floating & ~self.floating
        for half in self.halves:
            if not floating.any():
                self.charges[half] = np.zeros(3)
            elif released.any():
                self.charges[half] = self._release(half, released, floating, plates[half])
            self.plates[half] = plates[half]
        self.floating = floating

    def tops(self):
        """Top-plate voltages (P, N) from the present charges and plates."""
        return self._voltages("p")[..., TOP], self._voltages("n")[..., TOP]

    def difference(self):
        """Comp1's differential input, top_n - top_p, before offset and noise."""
        top_p, top_n = self.tops()
        return top_n - top_p

    def _decide(self, offset, sigma):
        value = self.difference() - offset
        if self.noise and sigma > 0:
            value = value + sigma * self.rng.standard_normal(np.shape(value))
        decision = value > 0
        return int(decision) if decision.ndim == 0 else decision

    def comp1(self):
        p = self._decide(self.parameters.comp1_offset_v, self.parameters.comp1_noise_v)
        return p, (1 - p if np.ndim(p) == 0 else ~p)

    def comp2(self):
        return self._decide(self.parameters.comp2_offset_v, self.parameters.comp2_noise_v)

    def attenuation(self):
        """k from the MSB step, P to vref and N to ground, as the dc bench measures it."""
        gain = {half: (np.linalg.inv(self.maxwell[half]) @ self.coupling[half])[TOP, 8] for half in self.halves}
        parameters = self.parameters
        step = (parameters.vref - parameters.vcm) * gain["p"] + parameters.vcm * gain["n"]
        return 2.0 * step / parameters.vref

    def step_lsb(self, half):
        """One calibration DAC step of a half in LSB, input-referred."""
        maxwell, coupling = self.maxwell[half], self.coupling[half]
        gain = (np.linalg.inv(maxwell) @ coupling)[TOP]
        per_step = self.parameters.vref * gain[DRIVER_INDICES]
        return per_step / (self.attenuation() * LSB_V)


def _wrap(value, bits):
    """Two's complement of width bits, as SystemVerilog's sized casts give it."""
    value = np.asarray(value, dtype=np.int64)
    mask = (1 << bits) - 1
    wrapped = ((value + (1 << (bits - 1))) & mask) - (1 << (bits - 1))
    return int(wrapped) if wrapped.ndim == 0 else wrapped


def correction(total):
    """Calibration DAC code from a half's running error sum in quarter steps, rounded half up."""
    steps = _wrap(4 - np.asarray(total, dtype=np.int64), 12) >> 3
    code = np.clip(steps, -64, 63) + CALDAC_REST
    return int(code) if np.ndim(code) == 0 else code


class Controller:
    """Calibration and conversion sequences of the controller, with its integer arithmetic."""

    def __init__(self, cal_avg=0):
        if cal_avg not in (0, 1, 2, 3):
            raise ValueError("cal_avg selects 1, 2, 4 or 8 repeats with 0 to 3")
        self.cal_avg = cal_avg
        self.difference = [0] * 8
        self.error_term = [0] * 8
        self.cal_sat = False
        self.searches = {}
        self.residue = None

    @staticmethod
    def _outputs(**changes):
        outputs = dict(trk=0, trk_drv=0, hold=1, xrst=1, p_up=0, p_dn=0, n_up=0, n_dn=0,
                       cal_p=CALDAC_REST, cal_n=CALDAC_REST, comp2_ooc=0, comp2_en=0)
        outputs.update(changes)
        return outputs

    def _measure(self, front, index, half, minus):
        target = 1 << index
        group = (target - 1) | (1 << 9)
        up, down = (group, target) if minus else (target, group)
        side = "n" if half else "p"
        base = dict(comp2_en=1, comp2_ooc=1)

        # Rest, then release node X
        front.drive(self._outputs(**base))
        front.drive(self._outputs(**base, xrst=0))

        # Starting rails while S1 and S2 hold the top plates
        rails = {f"{side}_up": up, f"{side}_dn": down}
        front.drive(self._outputs(**base, xrst=0, **rails))
        base["comp2_ooc"] = 0
        front.drive(self._outputs(**base, xrst=0, **rails))

        # Open S1 and S2, then swap
        front.drive(self._outputs(**base, xrst=0, hold=0, **rails))
        rails = {f"{side}_up": down, f"{side}_dn": up}
        front.drive(self._outputs(**base, xrst=0, hold=0, **rails))

        # Search the half's calibration DAC
        code = CALDAC_REST
        for bit in range(CALDAC_BITS - 1, -1, -1):
            out = front.comp2()
            keep = (not out) if half else bool(out)
            code = (code & ~(1 << bit)) | (int(keep) << bit)
            if bit:
                code |= 1 << (bit - 1)
            front.drive(self._outputs(**base, xrst=0, hold=0, **rails, **{f"cal_{side}": code}))
        if code in (0, (1 << CALDAC_BITS) - 1):
            self.cal_sat = True
        front.drive(self._outputs(comp2_en=1, comp2_ooc=1))
        return code

    def calibrate(self, front):
        """Measure capacitors 8 to 5 of both halves from reset, and store D and the error terms."""
        self.difference = [0] * 8
        self.error_term = [0] * 8
        self.cal_sat = False
        self.searches = {}
        shift = self.cal_avg

        # Reset, then settle Comp2 with every plate at rest
        front.drive(self._outputs())
        front.drive(self._outputs(comp2_en=1, comp2_ooc=1))

        for position in range(4):
            index = 8 - position
            for half in (0, 1):
                total = 0
                searches = []
                for _ in range(1 << shift):
                    plus = self._measure(front, index, half, minus=False)
                    total = _wrap(total + plus, 11)
                    minus = self._measure(front, index, half, minus=True)
                    total = _wrap(total - minus, 11)
                    searches.append((plus, minus))

                # Average the repeats, then take the error term top down in quarter steps
                rounded = total if shift == 0 else _wrap(total + (1 << (shift - 1)), 11)
                difference = _wrap(rounded >> shift, 8)
                above = _wrap(sum(self.error_term[2 * k + half] for k in range(4)), 12)
                term = _wrap(difference - (above >> 1), 12)
                entry = 2 * position + half
                self.difference[entry] = difference
                self.error_term[entry] = _wrap(term, 10)
                self.searches[entry] = searches
        return self

    def convert(self, front, vin_p, vin_n, slope_p=0.0, slope_n=0.0):
        """dout of one conversion, or of one per element when the inputs are arrays."""
        inputs = dict(vin_p=vin_p, vin_n=vin_n, slope_p=slope_p, slope_n=slope_n)

        # Track, sample, then move every plate to vcm
        front.drive(self._outputs(trk=1, trk_drv=1), **inputs)
        front.drive(self._outputs(trk=1, trk_drv=1, hold=0, xrst=0), **inputs)
        front.drive(self._outputs(trk_drv=1, hold=0, xrst=0), **inputs)
        state = self._outputs(hold=0, xrst=0)
        front.drive(state)

        shape = np.broadcast_shapes(np.shape(vin_p), np.shape(vin_n))
        zero = np.zeros(shape, dtype=np.int64)
        vectors = {name: zero.copy() for name in ("p_up", "p_dn", "n_up", "n_dn")}
        sum_p, sum_n = zero.copy(), zero.copy()
        decision = zero.copy()
        for bit in range(BITS - 1, -1, -1):
            # Keep the residue before the last decision for the fine code error
            if bit == 0:
                self.residue = front.difference()
            comp1_p, _ = front.comp1()
            comp1_p = np.asarray(comp1_p, dtype=np.int64)
            decision |= comp1_p << bit
            if bit == 0:
                break

            # Switch the capacitor below the bit just decided
            vectors["p_up"] |= comp1_p << (bit - 1)
            vectors["p_dn"] |= (1 - comp1_p) << (bit - 1)
            vectors["n_up"] |= (1 - comp1_p) << (bit - 1)
            vectors["n_dn"] |= comp1_p << (bit - 1)

            # Correct for capacitors 8 to 5 as they switch
            if bit >= 6:
                position = BITS - 1 - bit
                term_p = self.error_term[2 * position]
                term_n = self.error_term[2 * position + 1]
                sum_p = _wrap(np.where(comp1_p == 1, sum_p + term_p, sum_p - term_p), 12)
                sum_n = _wrap(np.where(comp1_p == 1, sum_n - term_n, sum_n + term_n), 12)
            state = self._outputs(hold=0, xrst=0, **{k: v.copy() for k, v in vectors.items()},
                                  cal_p=correction(sum_p), cal_n=correction(sum_n))
            front.drive(state)
        return int(decision) if decision.ndim == 0 else decision

    def cal_word(self, select):
        """The 10-bit read-back word for cal_sel = select, as an unsigned integer."""
        if not 0 <= select <= 15:
            raise ValueError("cal_sel is 0 to 15")
        value = self.error_term[select & 7] if select & 8 else self.difference[select & 7]
        return value & 0x3FF


def sine(samples, cycles, level_dbfs, vcm, rate=500e3, phase=0.3):
    """Differential coherent sine at each sampling instant: pins and their slopes in V/s."""
    amplitude = FULL_SCALE_V / 2.0 * 10.0 ** (level_dbfs / 20.0)
    angle = 2.0 * np.pi * cycles * np.arange(samples) / samples + phase
    omega = 2.0 * np.pi * cycles * rate / samples
    difference = amplitude * np.sin(angle)
    slope = amplitude * omega * np.cos(angle)
    return vcm + difference / 2, vcm - difference / 2, slope / 2, -slope / 2
