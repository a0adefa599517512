import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from coobiq import measure

BOLTZMANN = 1.380649e-23

# a switch gate named after a clock phase closes in that phase; any other gate is a preset
# control, closed in operation when it is the complement (presetb) and open otherwise
PHASE_OF_GATE = {"P1": 1, "P1E": 1, "P1V": 1, "P2": 2, "P2E": 2, "P2V": 2}
CLOSED_IN_OPERATION = {"presetb"}
OTA_PINS = ("VDD", "VSS", "VBP", "INP", "INN", "OUT", "EN")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

FLICKER_FLOOR_HZ = 10.0

# the generated capacitor bank, which the biquad instantiates by name
BANK = Path(__file__).resolve().parent.parent / "circuits" / "capbank.spice"

# the output is read at the end of phase 2, when the early phase 2 falls
PERIOD_PHASES = (1, 2)
OUTPUT_PHASE = 2


class ModelError(Exception):
    pass


# netlist
@dataclass
class Integrator:
    ota: str
    inverting: str
    output: str
    units: int
    parasitic_f: float
    phase: int = 0


@dataclass
class SwitchedCap:
    name: str
    units: int
    integrator: int
    sample_phase: int
    transfer_phase: int
    left: dict
    preset: str


@dataclass
class Loop:
    integrators: list
    caps: list
    output: int

    def caps_into(self, index):
        return [cap for cap in self.caps if cap.integrator == index]


def spice_value(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not found:
        raise ModelError(f"cannot read the value {text!r}")
    return float(found[1]) * SUFFIX.get(found[2], 1.0)


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None


def subcircuit_lines(path, name):
    return subcircuit(path, name)[1]


def subcircuit(path, name):
    """The ports and the body's lines, split into words, of one subcircuit."""
    path = Path(path)
    text = read_text(path)

    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s\$\s.*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    body = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            body = []
        elif words[0].lower() == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            body.append(words)
    raise ModelError(f"{path} has no subcircuit {name}")


def joined(switches, closed):
    # the node that stands for every node joined to this one by a closed switch
    alias = {}

    def root(node):
        while node in alias:
            node = alias[node]
        return node

    for a, b, gate in switches:
        if closed(gate) and root(a) != root(b):
            alias[root(a)] = root(b)
    return root


def bank_arrays(path, name, nodes, bank_path=BANK):
    # the units that each array of the bank really holds, from its subcircuit in the loop's file
    # or the generated bank, keyed by the array's name and giving its top and bottom nodes, and
    # the wiring capacitance that an extracted bank carries, on the instance's nodes
    for place in (Path(path), Path(bank_path)):
        try:
            ports, body = subcircuit(place, name)
        except ModelError:
            continue
        if len(ports) != len(nodes):
            raise ModelError(f"{place}: subcircuit {name} has {len(ports)} ports, its instance {len(nodes)} nodes")
        node_of = dict(zip(ports, nodes))
        counts, wires = {}, []
        for words in body:
            positional = [word for word in words if "=" not in word]
            if words[0][0].lower() == "c":
                a, b = positional[1:3]
                if a not in node_of or b not in node_of:
                    raise ModelError(f"{place}: wire {words[0]} of {name} reaches an inner node, not a port")
                wires.append((node_of[a], node_of[b], spice_value(positional[3])))
                continue
            if words[0][0].lower() != "x" or positional[-1] != "cap_cmim":
                continue
            top, bottom = positional[1:3]
            if top not in node_of or bottom not in node_of:
                raise ModelError(f"{place}: unit {words[0]} of {name} reaches an inner node, not a port")
            # dummies have both plates on one net
            if top != bottom:
                counts[(top, bottom)] = counts.get((top, bottom), 0) + 1
        if not counts:
            raise ModelError(f"{place}: subcircuit {name} holds no cap_cmim unit between two ports")
        arrays = {}
        for (top, bottom), units in counts.items():
            array = re.sub(r"_T$", "", top).lower()
            if array in arrays:
                raise ModelError(f"{place}: the top plate {top} of {name} serves two arrays")
            arrays[array] = (node_of[top], node_of[bottom], units)
        return arrays, wires
    raise ModelError(f"no subcircuit {name} in {path} or {bank_path}")


def with_wiring(loop, wiring_f):
    # the loop with this wiring on each integrator's virtual ground, in place of what its netlist carries
    if len(wiring_f) != len(loop.integrators):
        raise ModelError(f"{len(wiring_f)} wiring figures for {len(loop.integrators)} integrators")
    integrators = [replace(integrator, parasitic_f=value) for integrator, value in zip(loop.integrators, wiring_f)]
    return replace(loop, integrators=integrators)


def read_loop(path, name="biquad", signal="VIN", ground="VSG", reference="VREF", output="V2", bank_path=BANK):
    otas, arrays, switches, wires = {}, {}, [], []
    for words in subcircuit_lines(path, name):
        positional = [word for word in words if "=" not in word]
        kind = words[0][0].lower()
        if kind == "c":
            wires.append((positional[1], positional[2], spice_value(positional[3])))
            continue
        if kind != "x":
            continue
        model, nodes = positional[-1], positional[1:-1]
        if model == "ota":
            otas[words[0]] = dict(zip(OTA_PINS, nodes))
        elif model == "capbank":
            bank, bank_wires = bank_arrays(path, model, nodes, bank_path)
            arrays |= bank
            wires += bank_wires
        elif model == "tgate":
            switches.append((nodes[0], nodes[1], nodes[2]))
        elif model.startswith("sg13_lv_nmos"):
            switches.append((nodes[0], nodes[2], nodes[1]))
    if not otas:
        raise ModelError(f"{path}: subcircuit {name} holds no ota")

    # nodes joined in operation, and while preset holds (the other preset controls)
    root = joined(switches, lambda gate: gate in CLOSED_IN_OPERATION)
    preset_root = joined(switches, lambda gate: gate not in PHASE_OF_GATE and gate not in CLOSED_IN_OPERATION)

    def reached(node, phase):
        found = set()
        for a, b, gate in switches:
            if PHASE_OF_GATE.get(gate) == phase:
                if a == node:
                    found.add(b)
                elif b == node:
                    found.add(a)
        return found

    # integrators
    integrators = []
    by_output = {}
    for ota, pins in sorted(otas.items()):
        inverting = pins["INN"]
        feedback = [units for top, bottom, units in arrays.values()
                    if top == inverting and root(bottom) == root(pins["OUT"])]
        if len(feedback) != 1:
            raise ModelError(f"{path}: {ota} has {len(feedback)} integrating capacitors, not one")
        parasitic = sum(value for a, b, value in wires if inverting in (a, b))
        by_output[root(pins["OUT"])] = len(integrators)
        integrators.append(Integrator(ota, inverting, pins["OUT"], feedback[0], parasitic))

    def signal_of(node):
        if node == signal:
            return "input"
        if node == ground:
            return "ground"
        if root(node) in by_output:
            return by_output[root(node)]
        raise ModelError(f"{path}: a capacitor plate reaches {node}, which is neither input, ground nor an ota output")

    # the level that a plate samples in the preset's own phases: a node tied to signal ground,
    # or an ota output, which sits at the reference while its ota is in unity gain
    unity = {pins["OUT"] for pins in otas.values() if preset_root(pins["OUT"]) == preset_root(pins["INN"])}

    def preset_of(node):
        if node == signal:
            return "input"
        if preset_root(node) == preset_root(ground):
            return "ground"
        if node in unity:
            return "reference"
        raise ModelError(f"{path}: a capacitor plate samples {node} in preset, which holds no defined level there")

    # switched capacitors
    caps = []
    inverting_nodes = {integrator.inverting: index for index, integrator in enumerate(integrators)}
    for cap, (top, bottom, units) in sorted(arrays.items()):
        if top in inverting_nodes:
            continue
        right, left = top, bottom
        sample = [phase for phase in (1, 2) if reference in reached(right, phase)]
        transfer = [(phase, node) for phase in (1, 2) for node in reached(right, phase) if node in inverting_nodes]
        if len(sample) != 1 or len(transfer) != 1 or sample[0] == transfer[0][0]:
            raise ModelError(f"{path}: {cap} is not switched between {reference} and one ota input in opposite phases")
        ends = {}
        for phase in (1, 2):
            nodes = reached(left, phase)
            if len(nodes) != 1:
                raise ModelError(f"{path}: the left plate of {cap} reaches {len(nodes)} nodes in phase {phase}")
            ends[phase] = nodes.pop()
        plates = {phase: signal_of(node) for phase, node in ends.items()}
        index = inverting_nodes[transfer[0][1]]
        caps.append(SwitchedCap(cap, units, index, sample[0], transfer[0][0], plates, preset_of(ends[sample[0]])))

    for index, integrator in enumerate(integrators):
        phases = {cap.transfer_phase for cap in caps if cap.integrator == index}
        if len(phases) != 1:
            raise ModelError(f"{path}: {integrator.ota} takes charge in {len(phases)} phases, not one")
        integrator.phase = phases.pop()
    if root(output) not in by_output:
        raise ModelError(f"{path}: {output} is not an ota output")
    return Loop(integrators, caps, by_output[root(output)])


# amplifier
@dataclass
class Ota:
    dc_gain: float = math.inf
    gbw_hz: float = math.inf
    slew_v_per_s: float = math.inf
    input_cap_f: float = 0.0
    noise_frequency_hz: np.ndarray = field(default_factory=lambda: np.zeros(0))
    noise_v_per_rthz: np.ndarray = field(default_factory=lambda: np.zeros(0))
    gain_frequency_hz: np.ndarray = field(default_factory=lambda: np.zeros(0))
    open_loop_gain: np.ndarray = field(default_factory=lambda: np.zeros(0))

    def noise_power(self, frequency):
        # input-referred, one-sided, V^2/Hz, nothing above the simulated range
        if not self.noise_frequency_hz.size:
            return np.zeros_like(frequency)
        log_power = np.interp(np.log(np.maximum(frequency, self.noise_frequency_hz[0])),
                              np.log(self.noise_frequency_hz), np.log(self.noise_v_per_rthz ** 2))
        return np.where(frequency <= self.noise_frequency_hz[-1], np.exp(log_power), 0.0)

    def closed_loop_power(self, frequency, beta):
        # |beta A / (1 + beta A)|^2, the share of input noise that a loop of feedback factor beta holds
        if self.gain_frequency_hz.size:
            where = np.log(np.clip(frequency, self.gain_frequency_hz[0], self.gain_frequency_hz[-1]))
            grid = np.log(self.gain_frequency_hz)
            gain = np.interp(where, grid, self.open_loop_gain.real) + 1j * np.interp(where, grid, self.open_loop_gain.imag)
            return np.abs(beta * gain / (1 + beta * gain)) ** 2
        if math.isinf(self.gbw_hz):
            return np.ones_like(frequency)
        return 1 / (1 + (frequency / (beta * self.gbw_hz)) ** 2)


# filter
class FilterModel:
    def __init__(self, loop, ota, unit_cap_f, fclk_hz, transfer_time_s=None, temperature_k=300.15,
                 unit_errors=None):
        self.loop = loop
        self.ota = ota
        self.fclk = fclk_hz
        self.transfer_time = 0.5 / fclk_hz if transfer_time_s is None else transfer_time_s
        self.temperature = temperature_k
        unit_errors = unit_errors or {}

        # capacitors, each the sum of its units
        self.cap = {cap.name: unit_cap_f * (cap.units + unit_errors.get(cap.name, 0.0)) for cap in loop.caps}
        self.integrating = [unit_cap_f * (integrator.units + unit_errors.get(integrator.ota, 0.0))
                            for integrator in loop.integrators]
        self.parasitic = [integrator.parasitic_f + ota.input_cap_f for integrator in loop.integrators]

        # everything on each inverting input in its transfer phase, and the feedback factor there
        self.total = []
        self.beta = []
        for index, integrator in enumerate(loop.integrators):
            into = loop.caps_into(index)
            damping = sum(self.cap[cap.name] for cap in into if cap.left[integrator.phase] == index)
            self.total.append(sum(self.cap[cap.name] for cap in into) + self.integrating[index] + self.parasitic[index])
            self.beta.append((self.integrating[index] + damping) / self.total[index])

        # an output in hold moves with its ota's noise by this much, against the value it held
        # when its transfer ended
        self.hold_share = [(self.integrating[index] + self.parasitic[index])
                           / (self.integrating[index] + (self.integrating[index] + self.parasitic[index]) / ota.dc_gain)
                           for index in range(len(loop.integrators))]

        self.count = len(loop.integrators)
        self.size = 2 * self.count + len(loop.caps)
        self.reader = np.zeros(self.size)
        self.reader[loop.output] = 1.0
        self.reader[self.size - self.count + loop.output] = -self.hold_share[loop.output]

    # state: ota outputs, the charge left on each switched capacitor's sample, and the ota
    # noise that each inverting input held when its last transfer ended
    def plate_voltage(self, plate, signal, x, held_noise, active):
        if plate == "input":
            return signal
        if plate == "ground":
            return 0.0
        if plate in active:
            return x[plate]
        return x[plate] - self.hold_share[plate] * held_noise[plate]

    def settling_error(self, index, step, linear):
        if math.isinf(self.ota.gbw_hz):
            return 0.0
        tau = 1 / (2 * math.pi * self.ota.gbw_hz * self.beta[index])
        time = self.transfer_time
        if linear or abs(step) <= self.ota.slew_v_per_s * tau:
            return math.exp(-time / tau)
        slewing = (abs(step) - self.ota.slew_v_per_s * tau) / self.ota.slew_v_per_s
        if slewing >= time:
            return (abs(step) - self.ota.slew_v_per_s * time) / abs(step)
        return self.ota.slew_v_per_s * tau / abs(step) * math.exp(-(time - slewing) / tau)

    def phase(self, state, phase, signal, charge=None, noise=None, linear=True):
        state = np.array(state, dtype=float)
        x = state[:self.count]
        sample = state[self.count:self.count + len(self.loop.caps)]
        held_noise = state[self.count + len(self.loop.caps):]
        gain = self.ota.dc_gain
        active = [index for index, integrator in enumerate(self.loop.integrators) if integrator.phase == phase]

        # charge conservation at each active inverting input, v = noise - x / A
        if active:
            matrix = np.zeros((len(active), len(active)))
            right = np.zeros(len(active))
            for row, index in enumerate(active):
                before = held_noise[index] - x[index] / gain
                after_noise = 0.0 if noise is None else noise[index]
                right[row] = (self.integrating[index] + self.parasitic[index]) * before \
                    - self.integrating[index] * x[index] - self.total[index] * after_noise
                if charge is not None:
                    right[row] += charge[index]
                matrix[row, row] -= self.total[index] / gain + self.integrating[index]
                for position, cap in enumerate(self.loop.caps):
                    if cap.integrator != index:
                        continue
                    value = self.cap[cap.name]
                    right[row] -= value * sample[position]
                    plate = cap.left[phase]
                    if plate in active:
                        matrix[row, active.index(plate)] -= value
                    else:
                        right[row] += value * self.plate_voltage(plate, signal, x, held_noise, active)
            ideal = np.linalg.solve(matrix, right)

            # incomplete settling
            for row, index in enumerate(active):
                step = ideal[row] - x[index]
                x[index] += (1 - self.settling_error(index, step, linear)) * step
                held_noise[index] = 0.0 if noise is None else noise[index]

        # samples taken as the phase ends
        for position, cap in enumerate(self.loop.caps):
            if cap.sample_phase == phase:
                sample[position] = self.plate_voltage(cap.left[phase], signal, x, held_noise, active)
        return np.concatenate([x, sample, held_noise])

    def period(self, state, signal, charge=None, noise=None, linear=True, phases=PERIOD_PHASES):
        for phase in phases:
            phase_charge = None
            if charge is not None:
                phase_charge = [value if integrator.phase == phase else 0.0
                                for value, integrator in zip(charge, self.loop.integrators)]
            state = self.phase(state, phase, signal, phase_charge, noise, linear)
        return state

    # linear system, one period a step: s' = A s + B u + Q q + E e
    def matrices(self):
        zero = np.zeros(self.size)
        columns = [self.period(np.eye(self.size)[k], 0.0) for k in range(self.size)]
        transition = np.column_stack(columns)
        drive = self.period(zero, 1.0)
        charge = np.column_stack([self.period(zero, 0.0, charge=np.eye(self.count)[k]) for k in range(self.count)])
        noise = np.column_stack([self.period(zero, 0.0, noise=np.eye(self.count)[k]) for k in range(self.count)])
        return transition, drive, charge, noise

    def transfer(self, frequency, columns=None):
        transition, drive, _, _ = self.matrices() if columns is None else columns
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        selector = self.reader
        gains = []
        for f in frequency:
            z = np.exp(2j * np.pi * f / self.fclk)
            gains.append(z * selector @ np.linalg.solve(z * np.eye(self.size) - transition, drive))
        return np.array(gains)

    def gain_db(self, frequency):
        return 20 * np.log10(np.abs(self.transfer(frequency)))

    # noise
    def noise(self, top_hz=500e3, points=2001, image_count=400):
        transition, drive, charge, noise = self.matrices()
        selector = self.reader
        # the ota's flicker noise is held flat below the lowest point of its .noise run
        frequency = np.concatenate([[0.0], np.geomspace(FLICKER_FLOOR_HZ, top_hz, points - 1)])
        unity = abs(self.transfer(0.0, (transition, drive, charge, noise))[0])

        def gains(columns):
            result = np.zeros((frequency.size, columns.shape[1]))
            for row, f in enumerate(frequency):
                z = np.exp(2j * np.pi * f / self.fclk)
                response = z * selector @ np.linalg.solve(z * np.eye(self.size) - transition, columns)
                result[row] = np.abs(response) ** 2
            return result

        # kT/C: each switched capacitor leaves kTC of charge as it samples and again as it
        # transfers, a white sequence of one value a period
        kt = BOLTZMANN * self.temperature
        charge_power = np.array([2 * kt * sum(self.cap[cap.name] for cap in self.loop.caps_into(index))
                                 for index in range(self.count)])
        ktc = gains(charge) @ (charge_power * 2 / self.fclk)

        # ota noise held at the end of each transfer, band-limited by the closed loop and folded
        images = np.arange(-image_count, image_count + 1) * self.fclk
        ota = np.zeros_like(frequency)
        folded = []
        for index in range(self.count):
            folded.append(self.folded(frequency, images, self.beta[index]))
        ota += np.sum(gains(noise) * np.column_stack(folded), axis=1)

        # the output ota's own noise, read while it holds
        output = self.loop.output
        hold_beta = self.integrating[output] / (self.integrating[output] + self.parasitic[output])
        ota += self.folded(frequency, images, hold_beta) * self.hold_share[output] ** 2

        def rms(power):
            return math.sqrt(np.trapezoid(power, frequency)) / unity

        return {
            "frequency_hz": frequency,
            "density_v_per_rthz": np.sqrt(ktc + ota) / unity,
            "ktc_vrms": rms(ktc),
            "ota_vrms": rms(ota),
            "total_vrms": rms(ktc + ota),
        }

    def folded(self, frequency, images, beta):
        if not self.ota.noise_frequency_hz.size:
            return np.zeros_like(frequency)
        shifted = np.maximum(np.abs(frequency[:, None] + images[None, :]), 1e-3)
        power = self.ota.noise_power(shifted) * self.ota.closed_loop_power(shifted, beta)
        return power.sum(axis=1)

    # preset state
    # every output starts at signal ground, and each capacitor holds what its plate sampled in
    # the preset's last phase: the input, signal ground, or the reference of an ota in unity gain
    def preset_state(self, signal, reference):
        state = np.zeros(self.size)
        level = {"input": signal, "ground": 0.0, "reference": reference}
        for position, cap in enumerate(self.loop.caps):
            state[self.count + position] = level[cap.preset]
        return state

    # run from the preset state, one input sample a period, the output read as each period ends
    # READY rises on the clock edge that ends phase 2, so phase 1 comes first after preset
    def run(self, signals, reference, first_phase=1):
        signals = np.atleast_1d(np.asarray(signals, dtype=float))
        state = self.preset_state(signals[0], reference)
        values = []
        phases = PERIOD_PHASES[PERIOD_PHASES.index(first_phase):]
        for signal in signals:
            state = self.period(state, signal, linear=False, phases=phases)
            values.append(self.reader @ state)
            phases = PERIOD_PHASES
        return np.array(values)

    def step(self, signal, duration_s, reference, first_phase=1):
        first = 0.5 / self.fclk if first_phase == OUTPUT_PHASE else 1 / self.fclk
        count = int(math.floor((duration_s - first) * self.fclk + 1e-9)) + 1
        times = first + np.arange(count) / self.fclk
        return times, self.run(np.full(count, float(signal)), reference, first_phase)


def ratio_spread_db(loop, ota, unit_cap_f, fclk_hz, unit_sigma, frequencies, draws=500, seed=1, **options):
    # each unit is its own instance with its own draw, so an array of n units strays by sqrt(n) unit sigmas
    generator = np.random.default_rng(seed)
    nominal = FilterModel(loop, ota, unit_cap_f, fclk_hz, **options).gain_db(frequencies)
    names = [cap.name for cap in loop.caps] + [integrator.ota for integrator in loop.integrators]
    units = [cap.units for cap in loop.caps] + [integrator.units for integrator in loop.integrators]
    spread = []
    for _ in range(draws):
        errors = {name: unit_sigma * math.sqrt(count) * generator.standard_normal() for name, count in zip(names, units)}
        spread.append(FilterModel(loop, ota, unit_cap_f, fclk_hz, unit_errors=errors, **options).gain_db(frequencies) - nominal)
    return np.std(np.array(spread), axis=0)


def unit_mismatch(library, width_um, length_um):
    # relative sigma of one cap_cmim instance, from the kit's mismatch library
    text = read_text(library)
    found = re.search(r"\.subckt cap_cmim\b.*?cap_carea_mm\s*=\s*'agauss\(1,\s*([0-9.eE+-]+),.*?sqrt\(l\*w\*1e12\)", text, re.S)
    if not found:
        raise ModelError(f"{library} gives no area-scaled mismatch for cap_cmim")
    return float(found[1]) / math.sqrt(width_um * length_um)


def settling_time(times, values, final, band):
    # the model's time starts at READY
    try:
        return measure.settling_time(times, values, 0.0, final, band)
    except measure.MeasureError as error:
        raise ModelError(f"the model's {error}") from None
