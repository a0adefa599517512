import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from coobiq.model import BOLTZMANN, FLICKER_FLOOR_HZ, FilterModel, Ota, read_loop
from coobiq.model_bench import unit_size

BIQUAD = Path(__file__).resolve().parent.parent / "circuits" / "biquad.spice"
FCLK_HZ = 5e6

# the model bench's .noise and ac runs: 20 points a decade, its 1 pF load
FREQUENCY_HZ = np.geomspace(10.0, 1e9, 161)
BENCH_LOAD_F = 1e-12

NODES = ("n1", "n2", "nz", "out", "vbp")
N1, N2, NZ, OUT, VBP = range(len(NODES))


class OtaNoiseError(ValueError):
    pass


@dataclass
class OtaNoise:
    frequency_hz: np.ndarray
    open_loop: np.ndarray
    density_v2: np.ndarray
    terms: dict = field(default_factory=dict)


def admittance(figures, frequency_hz, load_f):
    # nodal matrix of the small-signal ota, currents into each node
    s = 2j * np.pi * np.asarray(frequency_hz)[:, None, None]
    size = len(NODES)
    matrix = np.zeros((s.shape[0], size, size), complex)

    def shunt(node, conductance, capacitance=0.0):
        matrix[:, node, node] += conductance + s[:, 0, 0] * capacitance

    def series(a, b, admittance_value):
        matrix[:, a, a] += admittance_value
        matrix[:, b, b] += admittance_value
        matrix[:, a, b] -= admittance_value
        matrix[:, b, a] -= admittance_value

    def pull(node, control, gm):
        matrix[:, node, control] += gm

    gm1, gm3 = figures["gm1"], figures["gm3"]
    gm6 = figures["gm6_effective"]
    rz, cc = figures["rz"], figures["cc"]

    # mirror diode, and xm4 copying it out of n2
    shunt(N1, gm3, figures["c_mirror"])
    pull(N2, N1, gm3)

    # first-stage output, its conductance from the first-stage gain
    shunt(N2, gm1 / figures["gain1"], figures["c1"])
    series(N2, NZ, 1 / rz)
    series(NZ, OUT, s[:, 0, 0] * cc)

    # second stage, its conductance from the second-stage gain
    shunt(OUT, gm6 / figures["gain2"], load_f + figures["c_output"])
    pull(OUT, N2, gm6)

    # vbp from the bias master's diode drives xm7 at the output and xm5, whose current the pair splits
    shunt(VBP, figures["gm8"], figures["c_bias"])
    pull(OUT, VBP, figures["gm7"])
    pull(N1, VBP, figures["gm5"] / 2)
    pull(N2, VBP, figures["gm5"] / 2)
    return matrix


def current_sources(figures, widths_um, lengths_um, noise, frequency_hz):
    # one-sided drain current densities in A2/Hz and the nodes each one is injected into
    kt4 = 4 * BOLTZMANN * figures["temperature"]
    f = np.asarray(frequency_hz)

    def drain(name, kind, gm):
        device = noise[kind]
        thermal = np.full(f.shape, kt4 * device.gamma * gm)
        flicker = gm**2 * device.flicker / (widths_um[name] * lengths_um[name] * f)
        return thermal, flicker

    def vector(*pairs):
        column = np.zeros(len(NODES))
        for node, weight in pairs:
            column[node] = weight
        return column

    degeneration = figures["degeneration"]
    sources = {}
    for label, name, kind, gm, column in (
            ("mirror xm3", "xm3", "nmos", figures["gm3"], vector((N1, 1.0))),
            ("mirror xm4", "xm4", "nmos", figures["gm3"], vector((N2, 1.0))),
            ("xm6", "xm6", "nmos", figures["gm6"], vector((OUT, 1.0 / degeneration))),
            ("xm7", "xm7", "pmos", figures["gm7"], vector((OUT, 1.0))),
            ("xm5", "xm5", "pmos", figures["gm5"], vector((N1, 0.5), (N2, 0.5))),
            ("xm8", "xm8", "pmos", figures["gm8"], vector((VBP, 1.0)))):
        thermal, flicker = drain(name, kind, gm)
        sources[f"{label} thermal"] = (thermal, column)
        sources[f"{label} flicker"] = (flicker, column)
    sources["rz thermal"] = (np.full(f.shape, kt4 / figures["rz"]), vector((N2, 1.0), (NZ, -1.0)))
    return sources


def ota_noise(figures, widths_um, lengths_um, noise, frequency_hz=FREQUENCY_HZ, load_f=BENCH_LOAD_F):
    # noise maps "nmos" and "pmos" to the kit's DeviceNoise at the corner of the figures
    frequency_hz = np.asarray(frequency_hz, float)
    matrix = admittance(figures, frequency_hz, load_f)
    sources = current_sources(figures, widths_um, lengths_um, noise, frequency_hz)

    # the input drives xm1 into n1 and xm2 out of n2, so the gain is positive at dc
    gm1 = figures["gm1"]
    columns = [np.array([gm1 / 2, -gm1 / 2, 0.0, 0.0, 0.0])] + [column for _, column in sources.values()]
    output = np.linalg.solve(matrix, np.column_stack(columns).astype(complex))[:, OUT, :]
    open_loop = output[:, 0]

    # the pair's noise is its own gate noise, already at the input
    pair = noise["pmos"]
    terms = {
        "pair thermal": np.full(frequency_hz.shape, 2 * 4 * BOLTZMANN * figures["temperature"] * pair.gamma / gm1),
        "pair flicker": 2 * pair.flicker / (widths_um["xm1"] * lengths_um["xm1"] * frequency_hz),
    }
    gain_power = np.abs(open_loop) ** 2
    for position, (name, (density, _)) in enumerate(sources.items(), start=1):
        terms[name] = density * np.abs(output[:, position]) ** 2 / gain_power
    return OtaNoise(frequency_hz, open_loop, sum(terms.values()), terms)


def corner_ota_noise(figures, widths_um, lengths_um, proc, corner, **options):
    noise = {kind: proc.noise(corner, kind) for kind in ("nmos", "pmos")}
    return ota_noise(figures, widths_um, lengths_um, noise, **options)


# the filter

@dataclass
class FilterSplit:
    first_vrms: float
    second_vrms: float
    hold_vrms: float
    ktc_vrms: float

    @property
    def ota_vrms(self):
        return math.sqrt(self.first_vrms**2 + self.second_vrms**2 + self.hold_vrms**2)

    @property
    def total_vrms(self):
        return math.hypot(self.ota_vrms, self.ktc_vrms)


def _interpolation(points, grid):
    # what np.interp does on a log grid, with its index and weight kept for reuse
    grid = np.log(grid)
    where = np.log(points)
    index = np.clip(np.searchsorted(grid, where, side="right") - 1, 0, grid.size - 2)
    weight = (where - grid[index]) / (grid[index + 1] - grid[index])
    return index, weight


class FilterNoise:
    # the loop's noise gains, images and interpolation weights of one corner, which no ota sizing moves;
    # the reference ota lends its dc gain, gbw and input capacitance to the loop's matrices only.
    # 401 rows of the model's grid keep the figures within 1e-4 of its 2001 at a fifth of the cost.
    def __init__(self, reference, unit_cap_f, fclk_hz, temperature_k, noise_frequency_hz=FREQUENCY_HZ,
                 gain_frequency_hz=FREQUENCY_HZ, loop=None, transfer_time_s=None, top_hz=500e3, points=401,
                 image_count=400):
        loop = read_loop(BIQUAD) if loop is None else loop
        self.noise_frequency_hz = np.asarray(noise_frequency_hz, float)
        self.gain_frequency_hz = np.asarray(gain_frequency_hz, float)
        bare = replace(reference, noise_frequency_hz=np.zeros(0), noise_v_per_rthz=np.zeros(0),
                       gain_frequency_hz=np.zeros(0), open_loop_gain=np.zeros(0))
        model = FilterModel(loop, bare, unit_cap_f, fclk_hz, transfer_time_s=transfer_time_s,
                            temperature_k=temperature_k)
        transition, drive, charge, noise = model.matrices()

        # noise gains on the model's own grid, as FilterModel.noise builds them
        frequency = np.concatenate([[0.0], np.geomspace(FLICKER_FLOOR_HZ, top_hz, points - 1)])
        z = np.exp(2j * np.pi * frequency / fclk_hz)
        system = z[:, None, None] * np.eye(model.size) - transition
        columns = np.column_stack([drive, charge, noise])
        response = z[:, None] * np.einsum("j,fjk->fk", model.reader,
                                          np.linalg.solve(system, np.broadcast_to(columns, (z.size, *columns.shape))))
        unity = abs(response[0, 0])
        charge_gain = np.abs(response[:, 1:1 + model.count]) ** 2
        noise_gain = np.abs(response[:, 1 + model.count:]) ** 2

        kt = BOLTZMANN * temperature_k
        charge_power = np.array([2 * kt * sum(model.cap[cap.name] for cap in loop.caps_into(index))
                                 for index in range(model.count)])
        self.ktc_vrms = math.sqrt(np.trapezoid(charge_gain @ (charge_power * 2 / fclk_hz), frequency)) / unity

        # trapezoid weights over the grid, scaled to input-referred power
        spacing = np.diff(frequency)
        weights = np.zeros_like(frequency)
        weights[:-1] += spacing / 2
        weights[1:] += spacing / 2
        weights /= unity**2
        output = loop.output
        hold_beta = model.integrating[output] / (model.integrating[output] + model.parasitic[output])
        self.betas = np.array(list(model.beta) + [hold_beta])
        self.row_weights = np.column_stack([noise_gain * weights[:, None],
                                            weights * model.hold_share[output] ** 2]).T
        self.names = [integrator.ota for integrator in loop.integrators] + ["hold"]

        # every image that lies inside the ota's noise run, by rows of the grid
        images = np.arange(-image_count, image_count + 1) * fclk_hz
        shifted = np.maximum(np.abs(frequency[:, None] + images[None, :]), 1e-3)
        kept = shifted <= self.noise_frequency_hz[-1]
        if not kept[:, image_count].all():
            raise OtaNoiseError(f"the ota's noise run ends below {top_hz:g} Hz")
        self.row_starts = np.concatenate([[0], np.cumsum(kept.sum(axis=1))[:-1]])
        shifted = shifted[kept]
        self.noise_index, self.noise_weight = _interpolation(np.maximum(shifted, self.noise_frequency_hz[0]),
                                                             self.noise_frequency_hz)
        self.same_grid = np.array_equal(self.noise_frequency_hz, self.gain_frequency_hz)
        if self.same_grid:
            clipped = np.clip(shifted, self.gain_frequency_hz[0], self.gain_frequency_hz[-1])
            self.same_grid = np.array_equal(clipped, np.maximum(shifted, self.noise_frequency_hz[0]))
        if not self.same_grid:
            self.gain_index, self.gain_weight = _interpolation(
                np.clip(shifted, self.gain_frequency_hz[0], self.gain_frequency_hz[-1]), self.gain_frequency_hz)

    def __call__(self, density_v2, open_loop):
        density_v2 = np.asarray(density_v2, float)
        open_loop = np.asarray(open_loop, complex)
        if density_v2.shape != self.noise_frequency_hz.shape or open_loop.shape != self.gain_frequency_hz.shape:
            raise OtaNoiseError("the density and gain must lie on the grids the corner was prepared with")
        if np.any(density_v2 <= 0):
            raise OtaNoiseError("a noise density that is not positive")

        # |beta A / (1 + beta A)|^2 = beta^2 |A|^2 / (1 + 2 beta Re A + beta^2 |A|^2), in place for speed
        log_power = np.log(density_v2)
        index, weight = self.noise_index, self.noise_weight
        power = np.take(log_power, index)
        power += weight * np.take(np.diff(log_power), index)
        np.exp(power, out=power)
        if not self.same_grid:
            index, weight = self.gain_index, self.gain_weight
        real = np.take(open_loop.real, index)
        real += weight * np.take(np.diff(open_loop.real), index)
        imag = np.take(open_loop.imag, index)
        imag += weight * np.take(np.diff(open_loop.imag), index)
        magnitude = real * real
        imag *= imag
        magnitude += imag
        power *= magnitude

        powers = []
        denominator = np.empty_like(power)
        for beta, row_weights in zip(self.betas, self.row_weights):
            np.multiply(magnitude, beta**2, out=denominator)
            denominator += 2 * beta * real
            denominator += 1
            np.divide(power, denominator, out=denominator)
            powers.append(beta**2 * float(np.add.reduceat(denominator, self.row_starts) @ row_weights))
        first, second, hold = (math.sqrt(value) for value in powers)
        return FilterSplit(first, second, hold, self.ktc_vrms)


def unit_capacitance(proc, corner):
    width, length = unit_size()
    passives = proc.passives(corner)
    return passives["cmim_area"] * 1e-12 * width * length + passives["cmim_perimeter"] * 1e-6 * 2 * (width + length)


def prepare_corner(proc, corner, input_cap_f, dc_gain=math.inf, gbw_hz=math.inf, **options):
    reference = Ota(dc_gain=dc_gain, gbw_hz=gbw_hz, input_cap_f=input_cap_f)
    temperature = proc.corners[corner]["temp"] + 273.15
    return FilterNoise(reference, unit_capacitance(proc, corner), FCLK_HZ, temperature, **options)


def filter_noise(ota_density_v2, open_loop, prepared):
    return prepared(ota_density_v2, open_loop)
