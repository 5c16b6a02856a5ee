"""Held samples of the sampling network, computed from its equations.

Every parameter comes from the block runs of the model bench at one corner, written as
"name = value" lines to a parameter file. Voltages are in V about VCM where named x or y.
"""

import argparse
import dataclasses
import math
import pathlib
import sys

import numpy as np

from sulfurhold import spectrum

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 50.0
PERIOD = 50e-9
TRACK_STEP = 10e-12
FIT_ORDER = 4

SERIES = {
    "ron_ohm": 9, "vin_v": 9, "gate_v": 9,
    "main_level_v": 9, "main_low_ohm": 9, "main_high_ohm": 9,
    "plate_level_v": 13, "plate_ff": 13, "feed_real": 13, "feed_imag": 13,
    "transfer_input_v": 5, "transfer_p_v": 5, "transfer_n_v": 5,
    "ramp_level_v": 15, "ramp_slope_v_ns": 15, "ramp_p_v": 15, "ramp_n_v": 15, "ramp_center_ns": 15,
}
SCALARS = [
    "vdd", "vcm", "temp_c", "top_ron_ohm", "drive_low", "drive_high",
    "sampling_ff", "sampling_top_ff", "bottom_ff", "frequency_hz", "short_ohm",
    "sample_delay_ns", "phi1_delay_ns", "hold_start_ns", "read_delay_ns", "track_start_ns",
    "ramp_lead_ns", "ramp_tail_ns",
]
EDGE_TERMS = [(power, shape) for power in range(3) for shape in ("s", "s2", "s3", "abs")]


class ParameterError(ValueError):
    """A parameter file that is missing, garbled or incomplete."""


def read_parameters(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        name = name.strip()
        if not equals or not name.replace("_", "").isalnum():
            raise ParameterError(f"{path}:{number}: not a 'name = value' line: {line!r}")
        try:
            number_value = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: {name} is not a number: {value.strip()!r}") from None
        if not math.isfinite(number_value):
            raise ParameterError(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        values[name] = number_value
    return values


def series(values, name, count):
    found = []
    for index in range(1, count + 1):
        key = f"{name}_{index}"
        if key not in values:
            raise ParameterError(f"parameter {key} missing")
        found.append(values[key])
    if f"{name}_{count + 1}" in values:
        raise ParameterError(f"parameter {name} has more than {count} points")
    return np.array(found)


@dataclasses.dataclass
class Network:
    vdd: float
    vcm: float
    temp_c: float
    sampling_f: float           # Cs, one side
    bottom_f: float             # bottom-plate parasitic, one side
    top_ohm: float              # top switch
    short_ohm: float            # hold short between the bottom plates, ties included
    gate_drive: np.ndarray      # gate-source voltage of the bootstrap switch against x
    conductance_low: np.ndarray     # main device against x at drive_low * vdd
    conductance_high: np.ndarray    # and at drive_high * vdd
    drive_low: float
    drive_high: float
    plate_f: np.ndarray         # top-plate load in hold against y, F, sampling_caps' own included
    feed_real: np.ndarray       # held differential over input differential in hold, against x
    feed_imag: np.ndarray
    feed_frequency: float
    sample_delay: float         # CLK falling to phi1e falling
    phi1_delay: float           # phi1e falling to phi1 falling
    hold_start: float           # phi1e falling to phi2 rising
    read_delay: float           # phi1e falling to the held value being read
    track_window: float
    injected_p: np.ndarray      # charge the top switch leaves on TOPP against vc, C
    injected_n: np.ndarray
    edge_charge: np.ndarray = None  # charge after the sampling edge, coefficients of EDGE_TERMS
    check_ron: np.ndarray = None    # bootstrap switch in place, for the printed check
    check_vin: np.ndarray = None

    @classmethod
    def from_parameters(cls, values):
        missing = [name for name in SCALARS if name not in values]
        if missing:
            raise ParameterError(f"parameters missing: {', '.join(missing)}")
        data = {name: series(values, name, count) for name, count in SERIES.items()}
        vdd, vcm = values["vdd"], values["vcm"]
        for name in ("sampling_ff", "bottom_ff", "top_ron_ohm", "short_ohm", "vdd"):
            if values[name] <= 0:
                raise ParameterError(f"parameter {name} must be positive, not {values[name]}")
        for name in ("ron_ohm", "main_low_ohm", "main_high_ohm", "plate_ff"):
            if np.any(data[name] <= 0):
                raise ParameterError(f"parameter {name} holds a value that is not positive")

        x = data["vin_v"] - vcm
        gate_drive = np.polyfit(x, data["gate_v"] - data["vin_v"], 2)
        main_x = data["main_level_v"] - vcm
        plate_y = data["plate_level_v"] - vcm
        plate_f = np.polyfit(plate_y, data["plate_ff"] * 1e-15, FIT_ORDER)
        plate_f[-1] += values["sampling_top_ff"] * 1e-15
        sampling_f = values["sampling_ff"] * 1e-15
        sampled = data["transfer_input_v"] / 2
        injected_p = injected_charge(sampled, data["transfer_p_v"] - vcm, sampling_f, plate_f)
        injected_n = injected_charge(-sampled, data["transfer_n_v"] - vcm, sampling_f, plate_f)
        network = cls(
            vdd=vdd, vcm=vcm, temp_c=values["temp_c"],
            sampling_f=sampling_f,
            bottom_f=values["bottom_ff"] * 1e-15,
            top_ohm=values["top_ron_ohm"],
            short_ohm=values["short_ohm"],
            gate_drive=gate_drive,
            conductance_low=np.polyfit(main_x, 1 / data["main_low_ohm"], FIT_ORDER),
            conductance_high=np.polyfit(main_x, 1 / data["main_high_ohm"], FIT_ORDER),
            drive_low=values["drive_low"] * vdd,
            drive_high=values["drive_high"] * vdd,
            plate_f=plate_f,
            feed_real=np.polyfit(plate_y, data["feed_real"], 2),
            feed_imag=np.polyfit(plate_y, data["feed_imag"], 2),
            feed_frequency=values["frequency_hz"],
            sample_delay=values["sample_delay_ns"] * 1e-9,
            phi1_delay=values["phi1_delay_ns"] * 1e-9,
            hold_start=values["hold_start_ns"] * 1e-9,
            read_delay=values["read_delay_ns"] * 1e-9,
            track_window=PERIOD - values["track_start_ns"] * 1e-9,
            injected_p=injected_p,
            injected_n=injected_n,
            edge_charge=np.zeros(len(EDGE_TERMS)),
            check_ron=data["ron_ohm"],
            check_vin=data["vin_v"],
        )
        ramps = Ramp(2 * data["ramp_level_v"], 2e9 * data["ramp_slope_v_ns"], data["ramp_center_ns"] * 1e-9,
                     values["ramp_lead_ns"] * 1e-9, values["ramp_tail_ns"] * 1e-9)
        network.edge_charge = fitted_edge_charge(network, ramps, data["ramp_p_v"] - vcm,
                                                 data["ramp_n_v"] - vcm)
        return network

    def scaled(self, **factors):
        """A copy with some parameters multiplied, for what-if runs."""
        return dataclasses.replace(self, **{name: getattr(self, name) * factor
                                            for name, factor in factors.items()})


def load(path):
    return Network.from_parameters(read_parameters(path))


@dataclasses.dataclass
class Tone:
    amplitude: float    # differential peak, V
    frequency: float
    phase: float = 0.0

    def value(self, time):
        return self.amplitude * np.sin(2 * np.pi * self.frequency * time + self.phase)

    def slope(self, time):
        omega = 2 * np.pi * self.frequency
        return self.amplitude * omega * np.cos(omega * time + self.phase)


@dataclasses.dataclass
class Ramp:
    """Differential input through a level with a set slope, flat before and after; level, rate
    and center may be arrays of as many ramps, one a sample."""
    level: float        # V at the center
    rate: float         # V/s
    center: float       # s, when the level is passed
    lead: float
    tail: float

    def value(self, time):
        return self.level + self.rate * np.clip(np.asarray(time, dtype=float) - self.center, -self.lead, self.tail)

    def slope(self, time):
        offset = np.asarray(time, dtype=float) - self.center
        return np.where((offset > -self.lead) & (offset < self.tail), self.rate, 0.0)


# boost loss

def boost_gate_drive(x, network):
    """Gate-source voltage of the bootstrap switch: the boosted gate follows only a share of the input."""
    return np.polyval(network.gate_drive, x)


def boost_efficiency(network):
    return boost_gate_drive(0.0, network) / network.vdd


def boost_share(network):
    """Share of an input change that reaches the boosted gate; the drive falls by the rest."""
    return 1 + network.gate_drive[-2]


# switch on-resistance

def switch_resistance(x, network):
    """Main device at the gate drive that the boost leaves, body effect from the bare device runs."""
    drive = boost_gate_drive(x, network)
    low = np.polyval(network.conductance_low, x)
    high = np.polyval(network.conductance_high, x)
    share = (drive - network.drive_low) / (network.drive_high - network.drive_low)
    return 1 / (low + share * (high - low))


def resistance_check_pct(network):
    """Largest gap between the composed on-resistance and the bootstrap switch measured in place."""
    model = switch_resistance(network.check_vin - network.vcm, network)
    return float(np.max(np.abs(model / network.check_ron - 1)) * 100)


# track mode

def track_mode_rc(source, sampled_at, network, resistance=None, step=TRACK_STEP):
    """Voltage across Cs at each sampling instant, and the current into Cs there.

    Cs charges through the 50 ohm source, the bootstrap switch and the top switch:
    ((Rs + Ron(x)) (Cs + Cb) + Rtop Cs) dvc/dt = x_source - vc.
    """
    resistance = resistance or (lambda x: switch_resistance(x, network))
    cs, cb, rtop = network.sampling_f, network.bottom_f, network.top_ohm

    def slope(time, vc):
        drive = source(time)
        current = (drive - vc) / (SOURCE_OHM + resistance(drive) + rtop)
        node = drive - SOURCE_OHM * current
        loop = (SOURCE_OHM + resistance(node)) * (cs + cb) + rtop * cs
        return (drive - vc) / loop

    steps = int(round(network.track_window / step))
    time = np.asarray(sampled_at, dtype=float) - steps * step
    vc = np.zeros_like(time)
    for _ in range(steps):
        k1 = slope(time, vc)
        k2 = slope(time + step / 2, vc + step / 2 * k1)
        k3 = slope(time + step / 2, vc + step / 2 * k2)
        k4 = slope(time + step, vc + step * k3)
        vc = vc + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        time = time + step
    return vc, cs * slope(time, vc)


# pedestal

def injected_charge(sampled, held, sampling_f, plate_f):
    """Charge the top switch leaves on a top plate, against the sampled voltage, from dc holds.

    With a dc input no current flows at the sampling instant, so the top plate starts at VCM and
    Qinj = -Cs (vc + yt) - Qp(yt). It holds whatever the plate load's small-signal run misses too.
    """
    charge = -sampling_f * (sampled + held) - np.polyval(np.polyint(plate_f), held)
    return np.polyfit(sampled, charge, 3)


def pedestal_uv(network):
    """Differential held value of a zero input."""
    return float(held_samples(network, Tone(0.0, 1 / PERIOD / 4), 1)[0] * 1e6)


# top plates in hold

def top_plate_charge(y, network):
    """Charge on the top-plate load (cmp_input gate, switch junctions, wiring) from VCM to VCM + y."""
    return np.polyval(np.polyint(network.plate_f), y)


def held_top_plate(vc, top_at_sampling, bottom_in_hold, injected, network, iterations=12):
    """Top plate in hold, from the charge frozen when the top switch opened.

    Cs (yt - yb) + Qp(yt) = Qp(yt0) - Cs vc - Qinj, solved for yt by Newton steps.
    """
    cs = network.sampling_f
    frozen = top_plate_charge(top_at_sampling, network) - cs * vc - injected
    top = bottom_in_hold - vc * cs / (cs + np.polyval(network.plate_f, 0.0))
    for _ in range(iterations):
        error = cs * (top - bottom_in_hold) + top_plate_charge(top, network) - frozen
        top = top - error / (cs + np.polyval(network.plate_f, top))
    return top


# sampling edge

def edge_basis(x, slope):
    """Terms of the edge charge in the level x (V) and the slope (V/ns) of one side."""
    x, slope = np.asarray(x, dtype=float), np.asarray(slope, dtype=float)
    shapes = {"s": slope, "s2": slope ** 2, "s3": slope ** 3, "abs": np.abs(slope)}
    return np.stack([x ** power * shapes[shape] for power, shape in EDGE_TERMS], axis=-1)


def edge_charge(x, slope, network):
    """Charge that reaches a top plate after the sampling edge while the input still moves.

    The top switch's gate falls only to its boost level when phi1e falls and is discharged about
    1 ns later, so the top plate keeps following its bottom plate weakly, more so where the plate
    swings below VCM and becomes the switch's source. Fitted against level and slope.
    """
    return edge_basis(x, slope) @ network.edge_charge


def ramp_plates(network, ramps):
    """Top plates held after ramps whose centers count from the sampling edge, edge charge included."""
    edge = sampling_instants(1, network, 12)[0]
    instants = np.full(np.shape(ramps.level), edge)
    return held_plates(network, dataclasses.replace(ramps, center=edge + ramps.center), instants, instants)


def fitted_edge_charge(network, ramps, held_p, held_n):
    """Edge charge from ramp holds: what each hold leaves beyond the equations, against the
    hold of the same level without slope, converted to charge on the top-plate node."""
    predicted_p, predicted_n = ramp_plates(network, ramps)
    load = network.sampling_f + np.polyval(network.plate_f, 0.0)
    rows, charges = [], []
    for index, (level, rate) in enumerate(zip(ramps.level, ramps.rate)):
        if rate == 0:
            continue
        flat = np.flatnonzero((ramps.rate == 0) & (ramps.level == level))
        if len(flat) == 0:
            raise ParameterError(f"ramp hold {index + 1} has no hold without slope at its level")
        reference = flat[0]
        for measured, predicted, sign in ((held_p, predicted_p, 1), (held_n, predicted_n, -1)):
            excess = (measured[index] - measured[reference]) - (predicted[index] - predicted[reference])
            rows.append(edge_basis(sign * level / 2, sign * rate / 2e9))
            charges.append(-load * excess)
    if len(rows) < len(EDGE_TERMS):
        raise ParameterError(f"{len(rows) // 2} ramp holds with slope, {len(EDGE_TERMS) // 2} needed")
    coefficients, _residual, rank, _values = np.linalg.lstsq(np.array(rows), np.array(charges), rcond=None)
    if rank < len(EDGE_TERMS):
        raise ParameterError("the ramp holds do not span the edge charge's terms")
    return coefficients


# hold switch

def hold_residue(bottom_difference, network):
    """Bottom-plate difference left by the hold short at the read instant."""
    cs, cp = network.sampling_f, np.polyval(network.plate_f, 0.0)
    plate = network.bottom_f + cs * cp / (cs + cp)
    settle = network.short_ohm * plate / 2
    return bottom_difference * np.exp(-(network.read_delay - network.hold_start) / settle)


def hold_feedthrough(source, read_at, network):
    """Input reaching the held plates through the open switches at the read instant."""
    omega = 2 * np.pi * network.feed_frequency
    x = source.value(read_at) / 2
    return (np.polyval(network.feed_real, x) * source.value(read_at)
            + np.polyval(network.feed_imag, x) / omega * source.slope(read_at))


# noise and timing

def kt_c_noise(count, network, generator):
    """Differential sampled noise, 2kT/Cs."""
    kelvin = network.temp_c + 273.15
    return generator.standard_normal(count) * math.sqrt(2 * BOLTZMANN * kelvin / network.sampling_f)


def aperture_jitter(count, rms_s, generator):
    return generator.standard_normal(count) * rms_s


def sampling_instants(count, network, start=0):
    """phi1e falling, a set delay after CLK falls half a period into each cycle."""
    return (np.arange(start, start + count) + 0.5) * PERIOD + network.sample_delay


# held samples

def held_plates(network, source, nominal, sampled_at, sampled_noise=0.0):
    """Top plates in hold, TOPP and TOPN about VCM, for samples taken at the given instants."""
    vc_p, current_p = track_mode_rc(lambda t: source.value(t) / 2, sampled_at, network)
    vc_n, current_n = track_mode_rc(lambda t: -source.value(t) / 2, sampled_at, network)
    vc_p = vc_p + sampled_noise / 2
    vc_n = vc_n - sampled_noise / 2

    opened = nominal + network.phi1_delay
    residue = hold_residue(source.value(opened), network)
    level = source.value(sampled_at) / 2
    slope = source.slope(sampled_at) / 2 * 1e-9
    injected_p = np.polyval(network.injected_p, vc_p) + edge_charge(level, slope, network)
    injected_n = np.polyval(network.injected_n, vc_n) + edge_charge(-level, -slope, network)
    top_p = held_top_plate(vc_p, network.top_ohm * current_p, residue / 2, injected_p, network)
    top_n = held_top_plate(vc_n, network.top_ohm * current_n, -residue / 2, injected_n, network)
    return top_p, top_n


def held_samples(network, source, count, noise=False, jitter_s=0.0, seed=1, start=12):
    """Differential held samples (TOPP - TOPN) for a differential source."""
    generator = np.random.default_rng(seed)
    nominal = sampling_instants(count, network, start)
    sampled_at = nominal + aperture_jitter(count, jitter_s, generator)
    sampled_noise = kt_c_noise(count, network, generator) if noise else 0.0

    top_p, top_n = held_plates(network, source, nominal, sampled_at, sampled_noise)
    read_at = nominal + network.read_delay
    return top_p - top_n + hold_feedthrough(source, read_at, network)


def held_gain(network):
    cs = network.sampling_f
    return cs / (cs + np.polyval(network.plate_f, 0.0))


# figures

def sfdr_record(network, amplitude=0.55, cycles=31, size=64):
    source = Tone(amplitude, cycles / size / PERIOD)
    return spectrum.analyze(held_samples(network, source, size), cycles, size)


def sndr_record(network, jitter_s=200e-15, amplitude=0.55, cycles=1983, size=4096, seed=1):
    source = Tone(amplitude, cycles / size / PERIOD)
    record = held_samples(network, source, size, noise=True, jitter_s=jitter_s, seed=seed)
    return spectrum.analyze(record, cycles, size)


def noise_uv(network, size=4096, seed=1):
    """Sampled noise across the capacitors, from a record at zero input."""
    source = Tone(0.0, 1 / PERIOD / 4)
    quiet = held_samples(network, source, size)
    noisy = held_samples(network, source, size, noise=True, seed=seed)
    return float(np.std(noisy - quiet) / held_gain(network) * 1e6)


def figures(network):
    sfdr = sfdr_record(network)
    sndr = sndr_record(network)
    return {
        "model_sfdr_dbc": sfdr.sfdr_dbc,
        "model_hd2_dbc": sfdr.harmonic_dbc[2],
        "model_hd3_dbc": sfdr.harmonic_dbc[3],
        "model_amplitude_vpp": 2 * sfdr.amplitude,
        "sndr_jitter_db": sndr.sndr_db,
        "noise_uv": noise_uv(network),
        "held_gain": held_gain(network),
        "pedestal_uv": pedestal_uv(network),
        "boost_efficiency": boost_efficiency(network),
        "boost_share": boost_share(network),
        "ron_check_pct": resistance_check_pct(network),
    }


def linearized(network, mechanism):
    """The network with every distortion mechanism but one made linear."""
    flat_plate = np.array([np.polyval(network.plate_f, 0.0)])
    flat_conductance = np.array([1 / switch_resistance(0.0, network)])
    flat = {
        "switch": dict(conductance_low=flat_conductance, conductance_high=flat_conductance),
        "plates": dict(plate_f=flat_plate),
        "feedthrough": dict(feed_real=network.feed_real[-1:], feed_imag=network.feed_imag[-1:]),
        "injection": dict(injected_p=network.injected_p[-2:], injected_n=network.injected_n[-2:]),
        "edge": dict(edge_charge=np.where([term == (0, "s") for term in EDGE_TERMS], network.edge_charge, 0.0)),
    }
    kept = {name: value for other, changes in flat.items() if other != mechanism
            for name, value in changes.items()}
    return dataclasses.replace(network, **kept)


def mechanism_figures(network):
    """HD3 of the 64-sample sfdr record with one mechanism at a time."""
    return {f"hd3_{name}_dbc": sfdr_record(linearized(network, name)).harmonic_dbc[3]
            for name in ("switch", "plates", "feedthrough", "injection", "edge")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the sampling-network model")
    parser.add_argument("parameters", help="parameter file written by the model bench")
    parser.add_argument("--scale", action="append", default=[], metavar="NAME=FACTOR",
                        help="multiply a parameter, such as sampling_f=0.5")
    parser.add_argument("--mechanisms", action="store_true",
                        help="also the HD3 of each distortion mechanism alone")
    args = parser.parse_args(argv)
    try:
        network = load(args.parameters)
        factors = {}
        for item in args.scale:
            name, _, factor = item.partition("=")
            if name not in {field.name for field in dataclasses.fields(Network)}:
                raise ParameterError(f"no parameter {name} to scale")
            factors[name] = float(factor)
        network = network.scaled(**factors)
        result = figures(network)
        if args.mechanisms:
            result.update(mechanism_figures(network))
    except (ParameterError, spectrum.SpectrumError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
